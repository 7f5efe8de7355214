# Synthetic waveforms and raw files for the tests

import numpy as np

NANOSECOND = 1e-9
VDD = 1.8


def write_raw(path, names, types, columns, binary=True, plotname="Transient Analysis",
              title="synthetic waveforms", declared_points=None, declared_variables=None):
    columns = np.asarray(columns, dtype=float)
    points = columns.shape[1]
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names) if declared_variables is None else declared_variables}",
        f"No. Points: {points if declared_points is None else declared_points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, types))]
    header = "\n".join(lines) + "\n"

    if binary:
        body = b"Binary:\n" + columns.T.astype("<f8").tobytes()
    else:
        rows = ["Values:"]
        for point in range(points):
            rows.append(f" {point}\t{columns[0, point]:.17e}")
            rows += [f"\t{value:.17e}" for value in columns[1:, point]]
            rows.append("")
        body = ("\n".join(rows) + "\n").encode()
    with open(path, "ab") as stream:
        stream.write(header.encode() + body)
    return path


def uneven_grid(breakpoints, end, count=400, seed=1):
    """Every breakpoint plus irregular points between them, in nanoseconds."""
    generator = np.random.default_rng(seed)
    extra = generator.uniform(0.0, end, count)
    return np.unique(np.concatenate((breakpoints, extra, [0.0, end])))


def piecewise(grid, corners):
    """Sample a piecewise-linear waveform given as (time, value) corners."""
    times, values = zip(*corners)
    return np.interp(grid, times, values)


def toggles(start_level, switch_times, end, ramp=0.2):
    """Corners of a logic waveform whose 50% crossings are exactly switch_times."""
    level = start_level
    corners = [(0.0, level)]
    for moment in sorted(switch_times):
        corners.append((moment - ramp / 2, level))
        level = VDD - level
        corners.append((moment + ramp / 2, level))
    corners.append((end, level))
    return corners


def triangle(start, end, peak):
    """Corners of a triangular pulse from 0, with its peak midway."""
    return [(start, 0.0), ((start + end) / 2, peak), (end, 0.0)]
