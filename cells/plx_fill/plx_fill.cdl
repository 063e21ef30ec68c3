.SUBCKT plx_fill_1 VDD VSS
* no devices: rails, taps and wells only
.ENDS

.SUBCKT plx_fill_2 VDD VSS
* no devices: rails, taps and wells only
.ENDS

.SUBCKT plx_fill_4 VDD VSS
* no devices: rails, taps and wells only
.ENDS

.SUBCKT plx_fill_8 VDD VSS
* no devices: rails, taps and wells only
.ENDS
