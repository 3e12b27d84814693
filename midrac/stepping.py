"""Input stepping in one ngspice session"""

VREF = 0.8                 # differential reference, V
HALF = 0.060               # half-width of each threshold's window beyond +-Vref/4, V
TCLK = 50e-9               # 20 MHz clock
TDEL = 5e-9                # first rising CLK edge
TREAD = 15e-9              # read and input change, after CLK's fall


def read_time(k, tclk=TCLK, tdel=TDEL, tread=TREAD):
    """Time (s) of the read after sample k's phase 1 (k = 0 is the first phase 1)."""
    return tdel + k * tclk + tclk / 2 + tread


def windows(half=HALF):
    """{'h': (low, high), 'l': (low, high)}: each threshold's window, V."""
    return {"h": (VREF / 4 - half, VREF / 4 + half), "l": (-VREF / 4 - half, -VREF / 4 + half)}


def bisection_start(first_input, half=HALF):
    """Control lines: both bisection brackets and the first input."""
    w = windows(half)
    return [
        f"let loh = {w['h'][0]:.6f}", f"let hih = {w['h'][1]:.6f}", "let midh = (loh + hih) / 2",
        f"let lol = {w['l'][0]:.6f}", f"let hil = {w['l'][1]:.6f}", "let midl = (lol + hil) / 2",
        f"let vin = {first_input:.6f}",
    ]


def step(samples, k):
    """Control lines after sample k's read: narrow its bisection bracket, then set the next input."""
    kind = samples[k][0]
    lines = []
    if kind == "bis_h":
        lines += ["if hv gt vmid", "  let hih = midh", "else", "  let loh = midh", "end",
                  "let midh = (loh + hih) / 2"]
    elif kind == "bis_l":
        lines += ["if lv gt vmid", "  let hil = midl", "else", "  let lol = midl", "end",
                  "let midl = (lol + hil) / 2"]
    if k + 1 < len(samples):
        next_kind, next_input = samples[k + 1]
        if next_kind == "bis_h":
            lines.append("let vin = midh")
        elif next_kind == "bis_l":
            lines.append("let vin = midl")
        else:
            lines.append(f"let vin = {next_input:.6f}")
        lines.append("alter vd dc = $&vin")
    return lines
