import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import decode_delay  # noqa: E402

# tt and ss corners of the report of make alloc-decode
CASE = os.path.join(os.path.dirname(__file__), "cases", "decode_delay.rpt")


def read_case():
    with open(CASE) as handle:
        return handle.read()


def split(text):
    """The report as [(corner line, [path text, ...]), ...]."""
    corners = []
    for chunk in text.split("corner ")[1:]:
        header, _, body = chunk.partition("\n")
        paths = ["Startpoint:" + path for path in body.split("Startpoint:")[1:]]
        corners.append((f"corner {header}", paths))
    return corners


def join(corners):
    return "".join(header + "\n" + "".join(paths) for header, paths in corners)


class KnownAnswer(unittest.TestCase):
    def test_decode_of_each_path(self):
        corners = decode_delay.read_report(read_case())
        self.assertEqual(list(corners), ["tt", "ss"])
        library, delays = corners["tt"]
        self.assertEqual(library, "sky130_fd_sc_hd__tt_025C_1v80")
        expected = {("c1", "rise"): 0.2705, ("c1", "fall"): 0.2324, ("c2", "rise"): 0.3288, ("c2", "fall"): 0.2404}
        for key, value in expected.items():
            self.assertAlmostEqual(delays[key], value, places=4, msg=key)
        library, delays = corners["ss"]
        self.assertEqual(library, "sky130_fd_sc_hd__ss_n40C_1v60")
        self.assertAlmostEqual(delays["c2", "rise"], 0.7069, places=4)
        self.assertAlmostEqual(delays["c1", "fall"], 0.4517, places=4)

    def test_table_gives_worst_rounded_up(self):
        table = decode_delay.table(decode_delay.read_report(read_case()))
        rows = {line.split()[0]: line.split() for line in table.split("\n")[1:]}
        self.assertEqual(rows["tt"][-2:], ["0.3288", "0.34n"])
        self.assertEqual(rows["ss"][-2:], ["0.7069", "0.72n"])

    def test_rounding(self):
        self.assertAlmostEqual(decode_delay.cosim_delay(0.3288), 0.34)
        self.assertAlmostEqual(decode_delay.cosim_delay(0.34), 0.34)
        self.assertAlmostEqual(decode_delay.cosim_delay(0.3401), 0.36)
        self.assertAlmostEqual(decode_delay.cosim_delay(0.2166), 0.22)


class Order(unittest.TestCase):
    def test_edges_follow_the_arrows_not_the_order(self):
        corners = split(read_case())
        swapped = [(header, [paths[1], paths[0], paths[3], paths[2]]) for header, paths in corners]
        _, delays = decode_delay.read_report(join(swapped))["tt"]
        self.assertAlmostEqual(delays["c1", "rise"], 0.2705, places=4)
        self.assertAlmostEqual(delays["c1", "fall"], 0.2324, places=4)

    def test_worst_in_either_order(self):
        corners = split(read_case())
        for order in ([0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]):
            text = join([(header, [paths[index] for index in order]) for header, paths in corners])
            table = decode_delay.table(decode_delay.read_report(text))
            self.assertIn("0.3288  0.34n", table, order)
            self.assertIn("0.7069  0.72n", table, order)

    def test_corner_order_kept(self):
        corners = split(read_case())
        self.assertEqual(list(decode_delay.read_report(join(corners[::-1]))), ["ss", "tt"])


def later_start(path, shift):
    """The path with the output of the cm input cell arriving shift ns later."""
    lines = []
    for line in path.split("\n"):
        if "_cm/X " in line:
            delay, time, rest = line.split(None, 2)
            line = f"{float(delay) + shift:9.4f} {float(time) + shift:9.4f} {rest}"
        lines.append(line)
    return "\n".join(lines)


def with_ff(text):
    """The case with its tt corner copied as ff, each decode 0.1 ns shorter."""
    header, paths = split(text)[0]
    ff_paths = [later_start(path.replace("Corner: tt", "Corner: ff"), 0.1) for path in paths]
    ff_header = header.replace("corner tt", "corner ff").replace("tt_025C_1v80", "ff_100C_1v95")
    return text + join([(ff_header, ff_paths)])


class Figures(unittest.TestCase):
    def test_worst_of_each_corner(self):
        lines = decode_delay.figures(decode_delay.read_report(with_ff(read_case()))).split("\n")
        self.assertEqual(lines, ["decode_ss_ns = 0.7069", "decode_tt_ns = 0.3288", "decode_ff_ns = 0.2288"])

    def test_worst_in_either_order(self):
        corners = split(with_ff(read_case()))
        for order in ([0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]):
            text = join([(header, [paths[index] for index in order]) for header, paths in corners])
            self.assertIn("decode_tt_ns = 0.3288", decode_delay.figures(decode_delay.read_report(text)), order)

    def test_missing_corner_fails(self):
        with self.assertRaises(decode_delay.ReportError):
            decode_delay.figures(decode_delay.read_report(read_case()))

    def test_main_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "decode.rpt")
            with open(path, "w") as handle:
                handle.write(with_ff(read_case()))
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                self.assertEqual(decode_delay.main(["decode_delay.py", "--figures", path]), 0)
            self.assertIn("decode_ss_ns = 0.7069", output.getvalue())

    def test_main_fails_without_a_corner(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stderr(io.StringIO()):
            path = os.path.join(folder, "decode.rpt")
            with open(path, "w") as handle:
                handle.write(read_case())
            self.assertEqual(decode_delay.main(["decode_delay.py", "--figures", path]), 1)


class Faults(unittest.TestCase):
    def assertFails(self, text):
        with self.assertRaises(decode_delay.ReportError):
            decode_delay.read_report(text)

    def test_empty(self):
        self.assertFails("")

    def test_missing_path(self):
        corners = split(read_case())
        corners[1] = (corners[1][0], corners[1][1][:3])
        self.assertFails(join(corners))

    def test_edge_garbled_into_a_second_rise(self):
        corners = split(read_case())
        header, paths = corners[0]
        paths[1] = paths[1].replace(" v ", " ^ ")
        self.assertFails(join(corners))

    def test_truncated_path(self):
        text = read_case()
        self.assertFails(text[:text.rindex("data arrival time")])

    def test_path_of_another_corner(self):
        self.assertFails(read_case().replace("Corner: ss", "Corner: tt", 1))

    def test_no_output_buffer(self):
        lines = [line for line in read_case().split("\n") if "output4/A" not in line]
        self.assertFails("\n".join(lines))

    def test_path_from_another_input(self):
        self.assertFails(read_case().replace(" cm (in)", " lt (in)", 1))

    def test_no_corner_line(self):
        self.assertFails(read_case().replace("corner tt library", "", 1))

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(decode_delay.main(["decode_delay.py", os.path.join(folder, "none.rpt")]), 1)

    def test_no_argument(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(decode_delay.main(["decode_delay.py"]), 2)


if __name__ == "__main__":
    unittest.main()
