"""Check 7: the clock pin's pulse-width limits against the bench's own searches."""
from __future__ import annotations

from plexbit.signoff.libtruth import search
from plexbit.signoff.libtruth.filecheck import FileCheck, miss
from plexbit.signoff.libtruth.gates import Finding, judge


def pulse_width(fc: FileCheck) -> list[Finding]:
    """The trains run at the slowest tabulated CLK transition: a slow ramp leaves less time
    fully low or high within a pulse measured at the thresholds, so the limits found here
    hold for every clock the tables cover.  D changes the file's largest setup time before
    each edge (a late D change disturbs a precharge still under way).  A pulse is never
    shorter than its own ramps: where that floor already passes, the floor is the limit."""
    f, out, unit, slew = fc.flop, [], fc.lib.time, fc.max_slew
    lead = max(search.PULSE_LEAD_MIN, fc.largest_setup())
    low, high = fc.runner.parallel([lambda: search.min_pulse(fc.bench, "low", slew, fc.load0, lead),
                                    lambda: search.min_pulse(fc.bench, "high", slew, fc.load0, lead)])
    file_v = {}
    for attr, s in (("min_pulse_width_low", low), ("min_pulse_width_high", high)):
        v = file_v[attr] = fc.clk_attr(attr)
        what = f"{f.clock} {attr}"
        shown = "none" if s.value is None else s.value / unit
        if v is None:
            out.append(miss(what, "absent", shown, "no min_pulse_width", "pulse_width"))
        elif s.value is None:
            out.append(miss(what, v / unit, "none", s.why, "pulse_width"))
        else:
            finding = judge("pulse", what, v, s.value, unit=unit, check="pulse_width")
            out += [finding] if finding else []
    period = fc.clk_attr("min_period")
    lo, hi = file_v["min_pulse_width_low"], file_v["min_pulse_width_high"]
    if period is None:
        ours = "none" if None in (low.value, high.value) else (low.value + high.value) / unit
        out.append(miss(f"{f.clock} min_period", "absent", ours, "no min_period", "pulse_width"))
    elif lo is not None and hi is not None:
        if period < hi + lo - 1e-15:
            out.append(miss(f"{f.clock} min_period", period / unit, (hi + lo) / unit,
                            ">= min_pulse_width_high + min_pulse_width_low", "pulse_width"))
        elif min(hi, period - hi) <= search.ramp_span(fc.bench, slew):
            out.append(miss(f"{f.clock} min_period", period / unit, "no such clock",
                            f"a {min(hi, period - hi) / unit:g} pulse is shorter than the CLK ramps at "
                            f"the CLK transition {slew / unit:g}", "pulse_width"))
        elif not search.train_captures(fc.bench, period - hi, hi, slew, fc.load0, lead):
            out.append(miss(f"{f.clock} min_period", period / unit, "edges missed",
                            f"a train {hi / unit:g} high, {(period - hi) / unit:g} low must capture "
                            "every edge", "pulse_width"))
    return out


