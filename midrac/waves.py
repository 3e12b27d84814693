"""Tables written by ngspice's wrdata."""


class TableError(ValueError):
    """A table that cannot be read as the bench promised: fail, never guess."""


def read_table(path, names):
    """Return {name: [values]} for the columns `names` (and 'time') of the table at `path`.

    A missing file raises FileNotFoundError, and a table that is not as promised raises TableError.
    """
    # Expect wr_singlescale and wr_vecnames: a header of names, time first, then one row a point
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise TableError(f"{path}: empty table")
    header = lines[0].split()
    if header[0] != "time":
        raise TableError(f"{path}: first column is {header[0]!r}, not time")
    missing = [n for n in names if n not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    cols = {n: [] for n in header}
    for lineno, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(header):
            raise TableError(f"{path}:{lineno}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(x) for x in fields]
        except ValueError as exc:
            raise TableError(f"{path}:{lineno}: {exc}") from None
        for n, v in zip(header, values):
            cols[n].append(v)
    if len(cols["time"]) < 2:
        raise TableError(f"{path}: fewer than two rows")
    t = cols["time"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise TableError(f"{path}: time does not increase")
    return {n: cols[n] for n in ["time", *names]}
