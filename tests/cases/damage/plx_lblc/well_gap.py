"""Deliberate test bug: the VDDH NWell grown upwards until it is 1.90 um from the 1.2 V
NWell: inside the kit's NW.b1 floor (1.80 um), under our lv_hv_well_gap (2.00 um).  Our
deck must report lv_hv_well_gap."""
import klayout.db as db

from damages import region


def damage(cell, trace):
    wells = region(cell, "NWell").merged()
    oxide = region(cell, "ThickGateOx")
    hv = wells.interacting(oxide).bbox().to_dtype(0.001)        # the 3.3 V well: thick oxide in it
    lv = wells.not_interacting(oxide).bbox().to_dtype(0.001)
    grown = db.DBox(hv.left, hv.top - 0.1, hv.right, lv.bottom - 1.90)
    cell.shapes(cell.layout().layer(31, 0)).insert(grown.to_itype(0.001))
