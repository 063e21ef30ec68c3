"""Liberty text: the reader (used by libcheck and verilog too) and the writer's pieces
(numbers, tables, the library header with its shared templates).

One library per corner holds every characterised cell; plexbit.views.liberty assembles it
from the header written here and each cell's group (plexbit.views.char.lib).
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from plexbit import tech
from plexbit.sim import spice

SLEWS = (0.02, 0.08, 0.25, 0.6)            # ns, input 20-80 % transition (index_1)
LOADS = (0.001, 0.004, 0.010, 0.025)       # pF on Q and on QB (index_2)
CONSTRAINT_SLEWS = (0.02, 0.15, 0.6)        # ns, constrained (index_1) and related pin (index_2)
DELAY = f"DELAY_{len(SLEWS)}x{len(LOADS)}"
POWER = f"POWER_{len(SLEWS)}x{len(LOADS)}"
POWER_1D = f"POWER_{len(SLEWS)}"
CONSTRAINT = f"CONSTRAINT_{len(CONSTRAINT_SLEWS)}x{len(CONSTRAINT_SLEWS)}"


class CharError(RuntimeError):
    """Bad input or a run that could not be characterised (one-line message)."""


# --- reader ------------------------------------------------------------------------------
@dataclasses.dataclass
class Group:
    type: str
    args: list[str]
    attrs: list[tuple[str, object]] = dataclasses.field(default_factory=list)
    groups: list["Group"] = dataclasses.field(default_factory=list)

    def attr(self, name: str, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def find(self, type_: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.type == type_ and (name is None or g.args[:1] == [name])]

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text: str) -> list[str]:
    out = []
    for m in _TOKEN.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        out.append(t[1:-1] if t.startswith('"') else t)
    return out


def parse_liberty(text: str) -> Group:
    toks = _tokens(text)
    pos = 0

    def body(group: Group) -> None:
        nonlocal pos
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if pos < len(toks) and toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                group.attrs.append((name, " ".join(val)))
            elif pos < len(toks) and toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, args)
                    body(child)
                    pos += 1  # "}"
                    group.groups.append(child)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    group.attrs.append((name, args))
            else:
                raise CharError(f"liberty: cannot read near '{name}'")

    if not toks:
        raise CharError("liberty: empty file")
    root = Group("root", [])
    try:
        body(root)
    except IndexError:
        raise CharError("liberty: unexpected end of file") from None
    if len(root.groups) != 1 or root.groups[0].type != "library":
        raise CharError("liberty: no single library group")
    return root.groups[0]


def read_liberty(path: str | Path) -> Group:
    p = Path(path)
    if not p.is_file():
        raise CharError(f"liberty file not found: {p}")
    try:
        return parse_liberty(p.read_text())
    except UnicodeDecodeError:
        raise CharError(f"{p} is not a text Liberty file") from None
    except CharError as e:
        raise CharError(f"{p}: {e}") from None


def table(group: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and values rows of a Liberty table group."""
    def nums(v) -> list[float]:
        s = ",".join(v) if isinstance(v, list) else str(v)
        return [float(x) for x in s.replace("\\", " ").replace(",", " ").split()]
    i1 = nums(group.attr("index_1", []))
    i2 = nums(group.attr("index_2", []))
    rows = [nums(r) for r in group.attr("values", [])]
    return i1, i2, rows


def lib_name(corner: str) -> str:
    return f"plx_{tech.corner_tag(corner)}"


# --- writer ------------------------------------------------------------------------------
def num(x: float) -> str:
    s = f"{x:.6g}"
    return "0" if s == "-0" else s


def index(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def _values(rows, ind: str) -> str:
    lines = [f'{ind}  "{", ".join(num(v) for v in row)}"' for row in rows]
    return f"{ind}values ( \\\n" + ", \\\n".join(lines) + f" \\\n{ind});\n"


def tbl(name: str, tmpl: str, i1, i2, rows, ind: str) -> str:
    """A table group: index_1 (and index_2 unless None) and its rows of values."""
    s = f"{ind}{name} ({tmpl}) {{\n{ind}  index_1 ({index(i1)});\n"
    if i2 is not None:
        s += f"{ind}  index_2 ({index(i2)});\n"
    return s + _values(rows, ind + "  ") + f"{ind}}}\n"


def pg_pins(powers: tuple[str, ...], ground: str, ind: str = "    ") -> str:
    """The cell's pg_pin groups: every declared power pin, then its ground."""
    out = []
    for pin, kind in [(p, "primary_power") for p in powers] + [(ground, "primary_ground")]:
        out.append(f"{ind}pg_pin ({pin}) {{\n{ind}  pg_type : {kind};\n{ind}  voltage_name : {pin};\n{ind}}}\n")
    return "".join(out)


def header(corner: str, comment: str) -> str:
    """The library's comment (what the files assume), its units, thresholds, voltage map,
    operating conditions and the templates every cell uses; the cells follow."""
    c = spice.corner(corner)
    name = lib_name(corner)
    return f"""/* {name}: plexbit cells at corner {corner}
   ({c.mos}, VDD={c.vdd:g} V, VDDH={c.vddh:g} V, {c.temp:g} C).
{comment.rstrip()} */
library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {num(c.temp)};
  nom_voltage : {num(c.vdd)};
  voltage_map (VDD, {num(c.vdd)});
  voltage_map (VDDH, {num(c.vddh)});
  voltage_map (VSS, 0);
  operating_conditions ({name}) {{
    process : 1;
    temperature : {num(c.temp)};
    voltage : {num(c.vdd)};
  }}
  default_operating_conditions : {name};
  lu_table_template ({DELAY}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({index(SLEWS)});
    index_2 ({index(LOADS)});
  }}
  power_lut_template ({POWER}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({index(SLEWS)});
    index_2 ({index(LOADS)});
  }}
  power_lut_template ({POWER_1D}) {{
    variable_1 : input_transition_time;
    index_1 ({index(SLEWS)});
  }}
  lu_table_template ({CONSTRAINT}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ({index(CONSTRAINT_SLEWS)});
    index_2 ({index(CONSTRAINT_SLEWS)});
  }}
"""
