"""Decode delay of the routed allocator from the path report of flow/decode_delay.tcl."""
import math
import re
import sys

HEADER = re.compile(r"^corner (\S+) library (\S+)\s*$")
POINT = re.compile(r"^\s*[-+]?\d+\.\d+\s+([-+]?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
EDGES = {"^": "rise", "v": "fall"}
OUTPUTS = ("c1", "c2")


class ReportError(Exception):
    pass


def instance(pin):
    return pin.rsplit("/", 1)[0] if "/" in pin else None


def decode(points):
    """Time from the output pin of the first cell on cm to the input pin of the output buffer.

    points are (time, edge, pin, kind) from the cm port to the output port."""
    if len(points) < 6:
        raise ReportError(f"a path of {len(points)} points is too short")
    first, last = points[0], points[-1]
    if first[2:] != ("cm", "in"):
        raise ReportError(f"a path starts at {first[2]}, not at the cm input")
    if last[2] not in OUTPUTS or last[3] != "out":
        raise ReportError(f"a path ends at {last[2]}, not at c1 or c2")
    cells = points[1:-1]
    if instance(cells[0][2]) is None or instance(cells[0][2]) != instance(cells[1][2]):
        raise ReportError(f"no input cell on cm at {cells[0][2]}")
    if instance(cells[-1][2]) is None or instance(cells[-2][2]) != instance(cells[-1][2]):
        raise ReportError(f"no output buffer at {cells[-1][2]}")
    start, end = cells[1], cells[-2]
    if end[0] <= start[0]:
        raise ReportError(f"{end[2]} arrives before {start[2]}")
    return last[2], EDGES[last[1]], end[0] - start[0]


def read_report(text):
    """{corner: (library, {(output, edge): ns})} from the report text."""
    corners = {}
    library = delays = None
    corner = path_corner = points = None
    for number, line in enumerate(text.split("\n"), 1):
        header = HEADER.match(line)
        if header:
            if points is not None:
                raise ReportError(f"line {number}: a path has no arrival time")
            corner, library = header.groups()
            if corner in corners:
                raise ReportError(f"line {number}: corner {corner} appears twice")
            delays = {}
            corners[corner] = (library, delays)
        elif line.startswith("Startpoint:"):
            if corner is None:
                raise ReportError(f"line {number}: a path before any corner line")
            if points is not None:
                raise ReportError(f"line {number}: a path has no arrival time")
            points, path_corner = [], None
        elif line.startswith("Corner:") and points is not None:
            path_corner = line.split()[1]
        elif points is not None:
            point = POINT.match(line)
            if point:
                time, edge, pin, kind = point.groups()
                points.append((float(time), edge, pin, kind))
            elif line.strip().endswith("data arrival time"):
                if path_corner != corner:
                    raise ReportError(f"line {number}: a path of corner {path_corner} under corner {corner}")
                output, edge, delay = decode(points)
                if (output, edge) in delays:
                    raise ReportError(f"line {number}: {output} {edge} twice at corner {corner}")
                delays[output, edge] = delay
                points = None
    if points is not None:
        raise ReportError("the last path has no arrival time")
    if not corners:
        raise ReportError("no corner in the report")
    for corner, (library, delays) in corners.items():
        missing = [f"{output} {edge}" for output in OUTPUTS for edge in EDGES.values() if (output, edge) not in delays]
        if missing:
            raise ReportError(f"corner {corner} has no path to {', '.join(missing)}")
    return corners


# Most d_cosim delays off the 20 ps time step of tests/alloc_cosim.sp ended that run with
# "Timestep too small" at a source edge, and every delay on it ran, so the figure is
# rounded up to that grid.
STEP_NS = 0.02


def cosim_delay(worst):
    """The worst decode rounded up to the step, in ns."""
    return round(math.ceil(round(worst / STEP_NS, 6)) * STEP_NS, 6)


def table(corners):
    lines = ["corner  library                          c1 rise  c1 fall  c2 rise  c2 fall  worst   cosim"]
    for corner, (library, delays) in corners.items():
        figures = [delays[output, edge] for output in OUTPUTS for edge in ("rise", "fall")]
        worst = max(figures)
        columns = "".join(f"{figure:9.4f}" for figure in figures)
        lines.append(f"{corner:<8}{library:<32}{columns}{worst:8.4f}  {cosim_delay(worst):.2f}n")
    return "\n".join(lines)


FIGURE_CORNERS = ("ss", "tt", "ff")


def figures(corners):
    """decode_CORNER_ns lines, the worst of both outputs and edges, for the flow bench."""
    missing = [corner for corner in FIGURE_CORNERS if corner not in corners]
    if missing:
        raise ReportError(f"no corner {', '.join(missing)} in the report")
    lines = []
    for corner in FIGURE_CORNERS:
        worst = max(corners[corner][1].values())
        lines.append(f"decode_{corner}_ns = {worst:.4f}")
    return "\n".join(lines)


def main(argv):
    arguments = argv[1:]
    as_figures = arguments[:1] == ["--figures"]
    if as_figures:
        arguments = arguments[1:]
    if len(arguments) != 1:
        print("usage: decode_delay.py [--figures] REPORT", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            corners = read_report(handle.read())
        print(figures(corners) if as_figures else table(corners))
    except (OSError, ReportError) as error:
        print(f"decode_delay.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
