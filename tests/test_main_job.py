"""Tests of tools/main_job.py: progress, stop time and the figures against their limits."""
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import main_job  # noqa: E402

# as ngspice 45 writes 'trace time' under TERM=xterm
TRACE_LOG = (
    "Initial Transient Solution\n"
    "--------------------------\n"
    "\n"
    "\x1b[H\x1b[2J\tExecution trace (remove with the \"delete\" command)\x1b[K\n"
    "        time:   0\x1b[K\n"
    "\x1b[H\tExecution trace (remove with the \"delete\" command)\x1b[K\n"
    "        time: 8.400012345e-06\x1b[K\n"
    "\x1b[H\tExecution trace (remove with the \"delete\" command)\x1b[K\n"
    "        time: 8.41"
)

DECK = """* a deck
.control
set num_threads=1
trace time
tran 1n 22.2u
meas tran idd avg i(vdd) from=7u to=17u
.endc
.end
"""


class ProgressTest(unittest.TestCase):
    def test_last_whole_trace_line(self):
        self.assertAlmostEqual(main_job.traced_time(TRACE_LOG), 8.400012345e-06, delta=1e-15)

    def test_plain_trace_line(self):
        self.assertAlmostEqual(main_job.traced_time("time: 1.5e-06\n"), 1.5e-6)

    def test_no_trace_fails(self):
        for text in ("", "Initial Transient Solution\n", "time: 3e-06"):
            with self.assertRaises(main_job.ProgressError, msg=repr(text)):
                main_job.traced_time(text)

    def test_garbled_trace_fails(self):
        for text in ("        time: 8.4e-0x\x1b[K\n", "time:\n", "time: nan\n", "time: -1e-6\n"):
            with self.assertRaises(main_job.ProgressError, msg=repr(text)):
                main_job.traced_time(text)

    def test_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "tt"
            run.mkdir()
            self.assertIsNone(main_job.progress(Path(folder)))
            (run / "run.sp").write_text(DECK)
            (run / "run.log").write_text(TRACE_LOG)
            simulated, stop = main_job.progress(Path(folder))
            self.assertAlmostEqual(simulated, 8.400012345e-06, delta=1e-15)
            self.assertAlmostEqual(stop, 22.2e-6, delta=1e-15)

    def test_command_bench_log_takes_the_newest_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "first.sp").write_text(DECK)
            os.utime(Path(folder) / "first.sp", (1, 1))
            (Path(folder) / "second.sp").write_text(DECK.replace("22.2u", "17u"))
            (Path(folder) / "command.log").write_text("time: 2e-6\n")
            self.assertAlmostEqual(main_job.progress(Path(folder))[1], 17e-6, delta=1e-15)

    def test_finished_log_reads_the_stop_time(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.sp").write_text(DECK)
            (Path(folder) / "run.log").write_text("\nNo. of Data Rows : 81234\nidd = 1\n")
            simulated, stop = main_job.progress(Path(folder))
            self.assertEqual(simulated, stop)
            self.assertAlmostEqual(stop, 22.2e-6, delta=1e-15)

    def test_log_without_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text(TRACE_LOG)
            with self.assertRaises(main_job.ProgressError):
                main_job.progress(Path(folder))


class StopTimeTest(unittest.TestCase):
    def test_known_stops(self):
        self.assertAlmostEqual(main_job.stop_time(DECK), 22.2e-6, delta=1e-15)
        self.assertAlmostEqual(main_job.stop_time(".tran 10n 17us 0 1n\n"), 17e-6, delta=1e-15)
        self.assertAlmostEqual(main_job.stop_time("TRAN 1n 2.5e-5\n"), 25e-6, delta=1e-15)
        self.assertAlmostEqual(main_job.stop_time("tran 1n 1m\n"), 1e-3)

    def test_last_tran_line_counts(self):
        self.assertAlmostEqual(main_job.stop_time("tran 1n 5u\ntran 1n 9u\n"), 9e-6, delta=1e-15)

    def test_missing_or_garbled_fails(self):
        for text in ("", "* tran 1n 5u\nmeas tran x avg v(a)\n", "tran 1n {tstop}\n", "tran 1n 5x7u\n"):
            with self.assertRaises(main_job.ProgressError, msg=repr(text)):
                main_job.stop_time(text)


class JudgeTest(unittest.TestCase):
    ROW = {"name": "offset_trimmed", "figure": "startup.offset_after_na", "min": -100, "max": 100}

    def test_inside_and_on_the_limits(self):
        self.assertEqual(main_job.judge(self.ROW, 12.5), "met")
        self.assertEqual(main_job.judge(self.ROW, 100.0), "met")
        self.assertEqual(main_job.judge(self.ROW, -100.0), "met")

    def test_outside_on_each_side(self):
        self.assertEqual(main_job.judge(self.ROW, 100.01), "missed")
        self.assertEqual(main_job.judge(self.ROW, -100.01), "missed")
        self.assertEqual(main_job.judge({"max": -40}, -39.0), "missed")
        self.assertEqual(main_job.judge({"min": 40}, 39.0), "missed")

    def test_missing_is_never_met(self):
        self.assertEqual(main_job.judge(self.ROW, None), "missing")
        self.assertEqual(main_job.judge(self.ROW, float("nan")), "missing")
        self.assertEqual(main_job.judge({"stretch": True}, None), "missing")

    def test_stretch_row_is_printed(self):
        self.assertEqual(main_job.judge({"stretch": True}, -7.2), "printed")

    def test_rows_of_the_main_job(self):
        rows = [
            {"name": "a", "figure": "startup.x", "max": 1},
            {"name": "b", "figure": "startup.x", "max": 1, "samples": 8},
            {"name": "c", "figure": "tone_100k.y", "max": 1, "corners": ["tt"]},
            {"name": "d", "figure": "tone_100k.y", "max": 1, "corners": ["ss"]},
            {"name": "e", "figure": "headroom.z", "min": 0},
            {"name": "f", "figure": "startup.x", "max": 1, "at": {"vdd": 1.62}},
        ]
        self.assertEqual([row["name"] for row in main_job.rows_for(rows, main_job.BENCHES, "tt")], ["a", "c"])

    def test_values_table(self):
        with tempfile.TemporaryDirectory() as folder:
            table = Path(folder) / "values.csv"
            table.write_text("row,where,value,unit,netlist\noffset_trimmed,tt,12.5312,nA,schematic\n"
                             "offset_trimmed,ss,30,nA,schematic\n")
            self.assertEqual(main_job.read_values(table, "tt"), {"offset_trimmed": 12.5312})
            table.write_text("row,where,value,unit,netlist\noffset_trimmed,tt,lots,nA,schematic\n")
            with self.assertRaises(ValueError):
                main_job.read_values(table, "tt")
            with self.assertRaises(OSError):
                main_job.read_values(Path(folder) / "absent.csv", "tt")


if __name__ == "__main__":
    unittest.main()
