"""Phase lines and levels of synthetic column rows, for the tests of the row scripts."""

TICK = 50e-9
ROW = 80 * TICK
VAMP = 1.1


def pwl(points):
    return " ".join(f"{t:.5e} {v:.6g}" for t, v in points)


def row_starts(count, first=1e-6):
    return [first + n * ROW for n in range(count)]


def phase_lines(starts, valid_rows=None):
    """CLAMP falls at tick 30 and rises at 56, AZ falls at 52 and rises at 69, and VALID is
    high from tick 60 to 68 in the rows of valid_rows (every row by default)."""
    valid_rows = range(len(starts)) if valid_rows is None else valid_rows
    clamp, az, valid = [(0.0, 3.3)], [(0.0, 3.3)], [(0.0, 0.0)]
    for index, start in enumerate(starts):
        clamp += [(start + 30 * TICK, 3.3), (start + 30 * TICK + 2e-9, 0.0),
                  (start + 56 * TICK, 0.0), (start + 56 * TICK + 2e-9, 3.3)]
        az += [(start + 52 * TICK, 3.3), (start + 52 * TICK + 2e-9, 0.0),
               (start + 69 * TICK, 0.0), (start + 69 * TICK + 2e-9, 3.3)]
        if index in valid_rows:
            valid += [(start + 60 * TICK, 0.0), (start + 60 * TICK + 2e-9, 1.2),
                      (start + 68 * TICK, 1.2), (start + 68 * TICK + 2e-9, 0.0)]
    return clamp, az, valid


def output_levels(starts, out_rel):
    """OUT at VAMP, and VAMP plus each row's level from tick 60 to 70."""
    out = [(0.0, VAMP)]
    for start, rel in zip(starts, out_rel):
        out += [(start + 58 * TICK, VAMP), (start + 60 * TICK, VAMP + rel),
                (start + 70 * TICK, VAMP + rel), (start + 72 * TICK, VAMP)]
    return out


def column_sources(starts, col, out, valid_rows=None):
    """The fake column with its clamp and AZ lines, and the sources of VALID, COL and OUT."""
    clamp, az, valid = phase_lines(starts, valid_rows)
    return f""".subckt fakecol
vclamp clamp_h 0 PWL({pwl(clamp)})
vaz az_h 0 PWL({pwl(az)})
rclamp clamp_h 0 1meg
raz az_h 0 1meg
.ends
xcol fakecol
vdda vdda 0 3.3
vvalid valid 0 PWL({pwl(valid)})
vcol col 0 PWL({pwl(col)})
vout out 0 PWL({pwl(out)})"""
