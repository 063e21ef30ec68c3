"""A block's timing spec (block/<block>/spec.yaml) against what its flow ran with.

The SDC is read as OpenSTA writes it (write_sdc: one command a line, values spelt out), so
that `set_output_delay [expr ...] [all_outputs]` in the block's own SDC is compared by
what it sets. Every line must be one the spec names: clocks, generated clocks, input and
output delays, output loads, derates and limits; anything else (a derate or a limit the
spec does not list, another clock, an exception) is a mismatch. The corners are the STA's
(Liberty corner, RC rules of its SPEF) against the spec's list of pairs.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

_NUM = r"(-?[\d.]+)"
_CLOCK = re.compile(rf"^create_clock -name (\S+) -period {_NUM}(?: -waveform \{{{_NUM} {_NUM}\}})? "
                    r"\[get_ports \{(\S+)\}\]$")
_GENERATED = re.compile(r"^create_generated_clock -name (\S+) -source \[get_ports \{(\S+)\}\] "
                        r"-edges \{([\d ]+)\} \[get_pins \{(\S+)\}\]$")
_IO_DELAY = re.compile(rf"^set_(input|output)_delay {_NUM} -clock \[get_clocks \{{(\S+)\}}\] -add_delay "
                       r"\[get_ports \{(\S+)\}\]$")
_LOAD = re.compile(rf"^set_load -pin_load {_NUM} \[get_ports \{{(\S+)\}}\]$")
_DERATE = re.compile(r"^set_timing_derate\b")
_LIMIT = re.compile(r"^set_(max|min)_(transition|capacitance|fanout|delay|area)\b")
# CTS makes the clocks propagated (write_sdc then says so); the STA sets them propagated anyway
_IGNORED = re.compile(r"^(current_design \S+|set_propagated_clock \[get_clocks \{\S+\}\])$")


class SpecError(ValueError):
    """The spec file itself is unreadable or incomplete."""


def load(path: Path) -> dict:
    try:
        spec = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"{path}: {e}") from None
    need = {"clocks", "generated_clocks", "input_delay", "output_delay", "output_load", "derates", "limits", "corners"}
    if not isinstance(spec, dict) or need - set(spec):
        raise SpecError(f"{path}: needs {', '.join(sorted(need))}")
    return spec


def _same(a: float, b: float) -> bool:
    # write_sdc prints 4 decimals: a value is the spec's when it prints the same
    return f"{float(a):.4f}" == f"{float(b):.4f}"


def sdc_mismatches(sdc: str, spec: dict) -> list[str]:
    """Each way the SDC text (write_sdc's form) differs from the spec; [] when it matches."""
    out: list[str] = []
    clocks, generated, derates, limits = {}, {}, [], []
    delays: dict[str, list[tuple[float, str, str]]] = {"input": [], "output": []}
    loads: list[tuple[float, str]] = []
    for raw in sdc.splitlines():
        line = raw.strip()
        if not line or line.startswith("#") or _IGNORED.match(line):
            continue
        if m := _CLOCK.match(line):
            name, period, rise, fall, port = m.groups()
            period = float(period)
            clocks[name] = (port, period, [float(rise), float(fall)] if rise else [0.0, period / 2])
        elif m := _GENERATED.match(line):
            name, source, edges, pin = m.groups()
            generated[name] = (pin, source, [int(e) for e in edges.split()])
        elif m := _IO_DELAY.match(line):
            kind, value, clock, port = m.groups()
            delays[kind].append((float(value), clock, port))
        elif m := _LOAD.match(line):
            loads.append((float(m.group(1)), m.group(2)))
        elif _DERATE.match(line):
            derates.append(line)
        elif _LIMIT.match(line):
            limits.append(line)
        else:
            out.append(f"SDC line not in the spec: {line[:120]}")
    for name, want in spec["clocks"].items():
        got = clocks.pop(name, None)
        if got is None:
            out.append(f"clock {name}: not in the SDC")
            continue
        port, period, waveform = got
        if port != want["port"] or not _same(period, want["period"]) or \
                not all(_same(a, b) for a, b in zip(waveform, want["waveform"])):
            out.append(f"clock {name}: port {port}, period {period}, waveform {waveform}; "
                       f"spec {want['port']}, {want['period']}, {want['waveform']}")
    out += [f"clock {n}: not in the spec" for n in clocks]
    for name, want in spec["generated_clocks"].items():
        got = generated.pop(name, None)
        if got is None:
            out.append(f"generated clock {name}: not in the SDC")
        elif got != (want["pin"], want["source"], list(want["edges"])):
            out.append(f"generated clock {name}: pin {got[0]}, source {got[1]}, edges {got[2]}; "
                       f"spec {want['pin']}, {want['source']}, {want['edges']}")
    out += [f"generated clock {n}: not in the spec" for n in generated]
    for kind in ("input", "output"):
        want = spec[f"{kind}_delay"]
        if not delays[kind]:
            out.append(f"{kind} delay: none in the SDC")
        for value, clock, port in delays[kind]:
            if clock != want["clock"] or not _same(value, want["value"]):
                out.append(f"{kind} delay on {port}: {value} to {clock}; spec {want['value']} to {want['clock']}")
    outputs = {port for _, _, port in delays["output"]}
    loaded = {port for _, port in loads}
    out += [f"output {p}: no load in the SDC" for p in sorted(outputs - loaded)]
    for value, port in loads:
        if not _same(value, spec["output_load"]):
            out.append(f"load on {port}: {value}; spec {spec['output_load']}")
    for what, got in (("derates", derates), ("limits", limits)):
        if sorted(got) != sorted(spec[what]):
            out.append(f"{what}: SDC {got or 'none'}; spec {spec[what] or 'none'}")
    return out


def corner_mismatches(corners: list[tuple[str, str]], spec: dict) -> list[str]:
    """The STA's (Liberty corner, RC rules file name) pairs against the spec's."""
    want = [(c["liberty"], c["rc"]) for c in spec["corners"]]
    return [] if sorted(corners) == sorted(want) else [f"corners: STA {corners}; spec {want}"]
