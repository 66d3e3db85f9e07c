"""Synthetic converter waveforms with known answers."""

EDGE = 1e-9


def square(time, edges_up, edges_down, vdd):
    """A 0/vdd signal that rises at edges_up and falls at edges_down, with EDGE-long ramps."""
    events = sorted([(when, 1) for when in edges_up] + [(when, 0) for when in edges_down])
    values, state, position = [], 0, 0
    for when in time:
        while position < len(events) and events[position][0] + EDGE <= when:
            state = events[position][1]
            position += 1
        level = state * vdd
        if position < len(events) and events[position][0] <= when < events[position][0] + EDGE:
            share = (when - events[position][0]) / EDGE
            level = (state + (events[position][1] - state) * share) * vdd
        values.append(level)
    return values


def train(flags, f_clock=50e3, vdd=1.2, integ=0.55, delay=2e-9):
    """Waveforms of a converter whose clock period k discharges when flags[k] is true.

    Clock edges rise at (k + 0.5) T; dis follows each rising edge after delay; pulse is high in the
    second half of each discharge period.
    """
    period = 1 / f_clock
    rises = [(k + 0.5) * period for k in range(len(flags) + 1)]
    falls = [when + period / 2 for when in rises]
    marks = sorted({0.0, rises[-1] + period / 4} | {when + extra for when in rises + falls for extra in (0, EDGE / 2, EDGE)}
                   | {when + delay + extra for when in rises for extra in (0, EDGE / 2, EDGE)}
                   | {when + period / 4 for when in rises})
    dis_up = [rises[k] + delay for k, flag in enumerate(flags) if flag and (k == 0 or not flags[k - 1])]
    dis_down = [rises[k + 1] + delay for k, flag in enumerate(flags) if flag and (k + 1 == len(flags) or not flags[k + 1])]
    pulse_up = [falls[k] for k, flag in enumerate(flags) if flag]
    pulse_down = [rises[k + 1] for k, flag in enumerate(flags) if flag]
    return {
        "time": marks,
        "v(clk_pin)": square(marks, rises, falls, vdd),
        "v(dis)": square(marks, dis_up, dis_down, vdd),
        "v(pulse)": square(marks, pulse_up, pulse_down, vdd),
        "v(xdut.integ)": [integ] * len(marks),
        "pulse_rises": [when + EDGE / 2 for when in pulse_up],
    }


def write_wrdata(path, wave, currents=(0.0, 0.0, 0.0)):
    """Write wave as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time", "v(clk_pin)", "v(pulse)", "v(dis)", "v(xdut.integ)", "i(vmeas_vdd)", "i(vmeas_dump)", "i(vmeas_iref)"]
    rows = [" ".join(names)]
    for index, when in enumerate(wave["time"]):
        values = [when] + [wave[name][index] for name in names[1:5]] + list(currents)
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
