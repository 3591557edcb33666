# Read decoding and trim collection tests
import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "trim"))
import collect  # noqa: E402
import decode  # noqa: E402

HEADER = "time v(dout) v(fl) v(fu) v(fh) v(vdd)\n"


def trace(rows):
    return HEADER + "".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows)


class DecodeTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def run_decode(self, trace_text, expect_text, vectors_text=None, log_text=None, decided_text=None):
        vectors_text = vectors_text or "* v\n0 0s 0s\n1e-8 1s 0s\n2e-8 0s 0s\n3e-8 1s 0s\n"
        log_text = log_text or "Total elapsed time (seconds) = 12.5 \n"
        decided_text = decided_text or "time v(ld)\n-1e-6 1.2\n1e-6 1.2\n"
        return decode.main(["orders", "--trace", self.write(trace_text), "--expect", self.write(expect_text),
                            "--vectors", self.write(vectors_text), "--log", self.write(log_text),
                            "--decided", self.write(decided_text)])

    def test_decision_in_the_high_half(self):
        # a read at 39 ns belongs to the cycle from 20 ns; LD high from 25 to 29 ns counts,
        # LD high only in the cycle before does not, and LD that never rises does not
        rows = decode.read_trace(self.write(trace([[0, 1.2, 0, 0, 1.2, 1.2], [50e-9, 1.2, 0, 0, 1.2, 1.2]])))
        reads = decode.read_expect(self.write("39e-9 9 H a\n"))
        cases = (("time v(ld)\n0 0\n25e-9 0\n25.1e-9 1.2\n29e-9 1.2\n29.1e-9 0\n50e-9 0\n", "H"),
                 ("time v(ld)\n0 0\n5e-9 1.2\n9e-9 1.2\n9.1e-9 0\n50e-9 0\n", None),
                 ("time v(ld)\n0 0\n50e-9 0.5\n", None))
        for text, want in cases:
            results = decode.decode(rows, reads, decode.read_decided(self.write(text)))
            self.assertEqual(results[0][3], want)

    def test_undecided_read_is_a_miss(self):
        printed = io.StringIO()
        rows = trace([[0, 1.2, 0, 0, 1.2, 1.2], [50e-9, 1.2, 0, 0, 1.2, 1.2]])
        with contextlib.redirect_stdout(printed):
            self.assertEqual(self.run_decode(rows, "39e-9 9 H a\n", decided_text="time v(ld)\n0 0\n50e-9 0\n"), 0)
        self.assertIn("errors = 1", printed.getvalue().splitlines())

    def test_missing_or_garbled_decisions_fail(self):
        rows = trace([[0, 1.2, 0, 0, 1.2, 1.2], [50e-9, 1.2, 0, 0, 1.2, 1.2]])
        for text in ("", "time v(ld)\n0 x\n50e-9 0\n", "time v(ld) v(x)\n0 0 0\n50e-9 0 0\n"):
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertNotEqual(self.run_decode(rows, "39e-9 9 H a\n", decided_text=text or "\n"), 0)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(decode.main(["orders", "--trace", self.write(rows), "--expect", self.write("39e-9 9 H a\n"),
                                             "--decided", "/nonexistent/decided"]), 0)

    def test_known_states(self):
        # H from 0 to 10 ns, then L, sampled inside each
        rows = [[0, 1.2, 0, 0, 1.2, 1.2], [10e-9, 1.2, 0, 0, 1.2, 1.2],
                [10.1e-9, 0, 1.2, 0, 0, 1.2], [20e-9, 0, 1.2, 0, 0, 1.2]]
        results = decode.decode(decode.read_trace(self.write(trace(rows))),
                                decode.read_expect(self.write("5e-9 9 H a\n15e-9 5 L b\n")))
        self.assertEqual([r[3] for r in results], ["H", "L"])

    def test_swapped_edge_is_an_error(self):
        # the same trace, read with the two states swapped, gives two misses
        rows = [[0, 1.2, 0, 0, 1.2, 1.2], [10e-9, 1.2, 0, 0, 1.2, 1.2],
                [10.1e-9, 0, 1.2, 0, 0, 1.2], [20e-9, 0, 1.2, 0, 0, 1.2]]
        results = decode.decode(decode.read_trace(self.write(trace(rows))),
                                decode.read_expect(self.write("5e-9 9 L a\n15e-9 5 H b\n")))
        self.assertEqual(sum(r[2] != r[3] for r in results), 2)

    def test_other_codes_read_as_undefined(self):
        self.assertEqual(decode.state_of((1, 0, 1, 0)), "U")
        self.assertEqual(decode.state_of((0, 0, 1, 0)), "U")
        self.assertIsNone(decode.state_of((1, 1, 0, 0)))
        self.assertEqual(decode.state_of((0, 0, 0, 0)), "0")
        self.assertEqual(decode.state_of((1, 0, 0, 0)), "1")

    def test_middle_level_is_invalid(self):
        rows = [[0, 0.6, 0, 0, 0, 1.2], [10e-9, 0.6, 0, 0, 0, 1.2]]
        results = decode.decode(decode.read_trace(self.write(trace(rows))),
                                decode.read_expect(self.write("5e-9 0 0 a\n")))
        self.assertIsNone(results[0][3])

    def test_cycles_and_run_time(self):
        # two rising edges and a known rusage line, and a falling edge that must not count
        vectors = self.write("* v\n0 0s 1s\n1e-8 1s 0s\n2e-8 0s 1s\n3e-8 1s 1s\n")
        self.assertEqual(decode.count_cycles(vectors), 2)
        self.assertEqual(decode.run_seconds(self.write("x\nTotal elapsed time (seconds) = 12.5 \n")), 12.5)

    def test_missing_run_time_fails(self):
        rows = trace([[0, 0, 0, 0, 0, 1.2], [10e-9, 0, 0, 0, 0, 1.2]])
        self.assertEqual(self.run_decode(rows, "5e-9 0 0 a\n"), 0)
        self.assertNotEqual(self.run_decode(rows, "5e-9 0 0 a\n", log_text="no rusage\n"), 0)
        self.assertNotEqual(self.run_decode(rows, "5e-9 0 0 a\n",
                                            log_text="Total elapsed time (seconds) = x\n"), 0)

    def test_vectors_without_clock_fail(self):
        rows = trace([[0, 0, 0, 0, 0, 1.2], [10e-9, 0, 0, 0, 0, 1.2]])
        self.assertNotEqual(self.run_decode(rows, "5e-9 0 0 a\n", vectors_text="0 0s 0s\n"), 0)
        self.assertNotEqual(self.run_decode(rows, "5e-9 0 0 a\n", vectors_text="0 2 0s\n"), 0)

    def test_missing_trace_fails(self):
        self.assertNotEqual(decode.main(["orders", "--trace", "/nonexistent/trace",
                                         "--expect", self.write("5e-9 0 0 a\n")]), 0)

    def test_garbled_trace_fails(self):
        rows = trace([[0, 0, 0, 0, 0, 1.2], [10e-9, 0, 0, 0, 0, 1.2]]).replace("0.000000e+00", "x", 1)
        self.assertNotEqual(self.run_decode(rows, "5e-9 0 0 a\n"), 0)

    def test_wrong_columns_fail(self):
        text = "time v(dout) v(fl) v(fh) v(fu) v(vdd)\n0 0 0 0 0 1.2\n1e-8 0 0 0 0 1.2\n"
        self.assertNotEqual(self.run_decode(text, "5e-9 0 0 a\n"), 0)

    def test_read_outside_trace_fails(self):
        rows = trace([[0, 0, 0, 0, 0, 1.2], [10e-9, 0, 0, 0, 0, 1.2]])
        self.assertNotEqual(self.run_decode(rows, "50e-9 0 0 a\n"), 0)

    def test_garbled_expect_fails(self):
        rows = trace([[0, 0, 0, 0, 0, 1.2], [10e-9, 0, 0, 0, 0, 1.2]])
        self.assertNotEqual(self.run_decode(rows, "5e-9 0 Q a\n"), 0)
        self.assertNotEqual(self.run_decode(rows, "# nothing\n"), 0)

    def test_hold_known_answer(self):
        # H read, then held through the next cycle
        rows = [[0, 1.2, 0, 0, 1.2, 1.2], [15e-9, 1.2, 0, 0, 1.2, 1.2], [30e-9, 1.2, 0, 0, 1.2, 1.2]]
        results = decode.decode(decode.read_trace(self.write(trace(rows))),
                                decode.read_expect(self.write("10e-9 9 H a\n25e-9 -1 H b\n")))
        self.assertEqual([r[3] for r in results], ["H", "H"])

    def test_hold_glitch_is_a_miss(self):
        # FH drops for a moment inside the hold, and is back by its sample time
        rows = [[0, 1.2, 0, 0, 1.2, 1.2], [15e-9, 1.2, 0, 0, 1.2, 1.2], [16e-9, 1.2, 0, 0, 0, 1.2],
                [17e-9, 1.2, 0, 0, 0, 1.2], [18e-9, 1.2, 0, 0, 1.2, 1.2], [30e-9, 1.2, 0, 0, 1.2, 1.2]]
        results = decode.decode(decode.read_trace(self.write(trace(rows))),
                                decode.read_expect(self.write("10e-9 9 H a\n25e-9 -1 H b\n")))
        self.assertEqual(results[1][3], "1")
        self.assertIn("16.00 ns", results[1][4])

    def test_hold_before_a_change_passes(self):
        # the outputs change after the hold's own time, which must not count
        rows = [[0, 1.2, 0, 0, 1.2, 1.2], [26e-9, 1.2, 0, 0, 1.2, 1.2], [27e-9, 0, 1.2, 0, 0, 1.2],
                [30e-9, 0, 1.2, 0, 0, 1.2]]
        results = decode.decode(decode.read_trace(self.write(trace(rows))),
                                decode.read_expect(self.write("10e-9 9 H a\n25e-9 -1 H b\n")))
        self.assertEqual(results[1][3], "H")

    def test_hold_without_read_fails(self):
        rows = trace([[0, 0, 0, 0, 0, 1.2], [10e-9, 0, 0, 0, 0, 1.2]])
        self.assertNotEqual(self.run_decode(rows, "5e-9 -1 0 a\n"), 0)

    def test_orders_figures(self):
        # one read and one held cycle, then the same trace with a glitch in the hold
        rows = [[0, 1.2, 0, 0, 1.2, 1.2], [15e-9, 1.2, 0, 0, 1.2, 1.2], [30e-9, 1.2, 0, 0, 1.2, 1.2]]
        glitch = rows[:2] + [[16e-9, 0, 0, 0, 0, 1.2]] + rows[2:]
        expect = "10e-9 9 H a\n25e-9 -1 H b\n"
        for text, errors in ((trace(rows), 0), (trace(glitch), 1)):
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                self.assertEqual(self.run_decode(text, expect), 0)
            lines = printed.getvalue().splitlines()
            self.assertIn(f"errors = {errors}", lines)
            self.assertIn("cycles = 2", lines)
            self.assertIn("run_s_per_cycle = 6.2", lines)

    def test_unknown_bench_fails(self):
        with self.assertRaises(SystemExit):
            with contextlib.redirect_stderr(io.StringIO()):
                decode.main(["order", "--trace", "x"])


class CollectTest(unittest.TestCase):
    def log(self, text, folder=None):
        folder = folder or tempfile.mkdtemp()
        path = os.path.join(folder, "run.log")
        with open(path, "w") as f:
            f.write(text)
        return path

    def sweep(self, logs):
        # one run folder per corner, as signoff sim writes them
        runs = tempfile.mkdtemp()
        out = tempfile.mkdtemp()
        for corner, text in logs.items():
            folder = os.path.join(runs, f"{corner}_temp_27.0_vdd_1.2_vddh_3.3")
            os.makedirs(folder)
            self.log(text, folder)
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            status = collect.main(runs, out)
        return status, out

    def test_known_log(self):
        text = "crossing_t0 = 7\ncrossing_t1 = 9\ncrossing_t2 = 12\ncrossing_t3 = 2\n"
        self.assertEqual(collect.parse(self.log(text)), [7, 9, 12, 2])
        self.assertEqual(collect.choose([7, 9, 12, 2]), 10)

    def test_inner_thresholds_in_either_order(self):
        # the two inner crossings give the same code whichever is higher
        self.assertEqual(collect.choose([5, 6, 11, 9]), 8)
        self.assertEqual(collect.choose([9, 11, 6, 5]), 8)

    def test_spare_codes(self):
        self.assertEqual(collect.misses([2, 7, 8, 13]), [])
        self.assertEqual(collect.misses([1, 7, 8, 14]), ["t0 at 1", "t3 at 14"])
        self.assertEqual(collect.misses([14, 7, 8, 1]), ["t0 at 14", "t3 at 1"])
        self.assertEqual(collect.misses([7, 16, 0, 7]), ["t1 at 16", "t2 at 0"])

    def test_missing_crossing_fails(self):
        with self.assertRaises(ValueError):
            collect.parse(self.log("crossing_t0 = 7\ncrossing_t1 = 8\ncrossing_t2 = 8\n"))

    def test_garbled_crossing_fails(self):
        for text in ("crossing_t2 = 17\n", "crossing_t2 = 7.5\n", "crossing_t2 = seven\n",
                     "crossing_t2 = 8\ncrossing_t2 = 8\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                collect.parse(self.log("crossing_t0 = 7\ncrossing_t1 = 8\ncrossing_t3 = 7\n" + text))

    def test_sweep_writes_codes(self):
        good = "crossing_t0 = 7\ncrossing_t1 = 8\ncrossing_t2 = 9\ncrossing_t3 = 6\n"
        logs = {corner: good for corner in collect.PROCESS}
        logs["slow"] = "crossing_t0 = 3\ncrossing_t1 = 4\ncrossing_t2 = 4\ncrossing_t3 = 5\n"
        status, out = self.sweep(logs)
        self.assertEqual(status, 0)
        with open(os.path.join(out, "codes.inc")) as f:
            self.assertIn("code_tt=8 code_ss=4 code_ff=8", f.read())

    def test_sweep_outside_range_fails_but_records(self):
        good = "crossing_t0 = 7\ncrossing_t1 = 8\ncrossing_t2 = 9\ncrossing_t3 = 6\n"
        logs = {corner: good for corner in collect.PROCESS}
        logs["fast"] = "crossing_t0 = 15\ncrossing_t1 = 13\ncrossing_t2 = 13\ncrossing_t3 = 12\n"
        status, out = self.sweep(logs)
        self.assertEqual(status, 1)
        with open(os.path.join(out, "codes.csv")) as f:
            self.assertIn("ff,15,13,13,12,13,t0 at 15", f.read())

    def test_sweep_without_a_crossing_writes_nothing(self):
        good = "crossing_t0 = 7\ncrossing_t1 = 8\ncrossing_t2 = 9\ncrossing_t3 = 6\n"
        logs = {corner: good for corner in collect.PROCESS}
        logs["sf"] = "threshold 0: read at code 3 failed or did not settle\n" + good.split("\n", 1)[1]
        status, out = self.sweep(logs)
        self.assertEqual(status, 2)
        self.assertEqual(os.listdir(out), [])

    def test_sweep_code_past_the_range_writes_nothing(self):
        # inner crossings at 16 would give code 16, which the four trim bits wrap to 0
        good = "crossing_t0 = 7\ncrossing_t1 = 8\ncrossing_t2 = 9\ncrossing_t3 = 6\n"
        logs = {corner: good for corner in collect.PROCESS}
        logs["fast"] = "crossing_t0 = 16\ncrossing_t1 = 16\ncrossing_t2 = 16\ncrossing_t3 = 16\n"
        status, out = self.sweep(logs)
        self.assertEqual(status, 2)
        self.assertEqual(os.listdir(out), [])

    def test_sweep_missing_corner_fails(self):
        good = "crossing_t0 = 7\ncrossing_t1 = 8\ncrossing_t2 = 9\ncrossing_t3 = 6\n"
        logs = {corner: good for corner in collect.PROCESS if corner != "fs"}
        status, out = self.sweep(logs)
        self.assertEqual(status, 2)
        self.assertEqual(os.listdir(out), [])


if __name__ == "__main__":
    unittest.main(verbosity=2)
