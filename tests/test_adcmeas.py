import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adcmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
VREF = 1.5
PERIOD = 1 / 2.6e6
CONVERSION = 13 * PERIOD


# SYNTHETIC TABLES

def edge(time, start, low, high, rise=1e-9):
    """A level that moves from low to high over rise, starting at start."""
    if time <= start:
        return low
    if time >= start + rise:
        return high
    return low + (high - low) * (time - start) / rise


def conversion_table(codes, first_ready=5e-6, extra=None, step=2e-9, ptot=10e-6,
                     pref=3e-6, latch=None):
    """DRDY high for one clock period per code; the data change on DRDY's rising edge.

    The sampler tracks for two cycles and turns off 20 ns before the drivers take the plates,
    ten cycles before DRDY."""
    stop = first_ready + len(codes) * CONVERSION + 2 * PERIOD
    readies = [first_ready + index * CONVERSION for index in range(len(codes))]
    starts = [ready - 10 * PERIOD for ready in readies]
    names = ["time", "v(clk)", "v(en)", "v(drdy)"] + adcmeas.DATA_NAMES + [
        "v(xadc.top)", "v(xadc.cmp)", "v(xadc.cmpb)", "ptot", "pref", "smp_gn", "smp_gp", "ng_m8",
        "pg_c8"]
    rows = []
    count = int(stop / step)
    for index in range(count + 1):
        time = index * step
        clock = VDD if (time % PERIOD) < PERIOD / 2 else 0.0
        drdy = 0.0
        code = 0
        for number, ready in enumerate(readies):
            if time >= ready:
                code = codes[number]
            if ready <= time < ready + PERIOD:
                drdy = VDD
        bits = [VDD * ((code >> bit) & 1) for bit in range(9, -1, -1)]
        cmp_high, cmpb = (VDD, 0.0) if latch is None else latch(time)
        tracking = any(start - 2 * PERIOD <= time < start - 20e-9 for start in starts)
        driving = any(start <= time < ready for start, ready in zip(starts, readies))
        row = [time, clock, VDD if time > 1e-6 else 0.0, drdy] + bits + [
            0.8, cmp_high, cmpb, ptot if not callable(ptot) else ptot(time), pref,
            VDD if tracking else 0.0, 0.0 if tracking else VDD,
            VDD if driving else 0.0, 0.0 if driving else VDD]
        rows.append(row)
    if extra:
        extra(names, rows)
    return names, rows


def write_table(folder, names, rows, name="table.dat"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def write_log(folder, text="Note: Simulation executed from .control section\n"):
    path = os.path.join(folder, "run.log")
    with open(path, "w") as handle:
        handle.write(text)
    return path


EXPECTED = [1020, 3, 853, 200, 682, 341, 512, 511]


class CodesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = write_log(self.folder)

    def run_codes(self, codes, **options):
        names, rows = conversion_table(codes, **options)
        table = write_table(self.folder, names, rows)
        return adcmeas.codes_bench(table, EXPECTED, VDD, VREF, self.log, PERIOD)

    def test_exact_codes(self):
        codes, figures = self.run_codes(EXPECTED)
        self.assertEqual([code for _, code in codes], EXPECTED)
        self.assertEqual(figures["err_max_lsb"], 0)

    def test_bit_order(self):
        # 512 and 1 differ only in which end of the word is set
        shifted = [1] + EXPECTED[1:]
        codes, figures = self.run_codes(shifted)
        self.assertEqual(codes[0][1], 1)
        self.assertEqual(figures["err_max_lsb"], 1019)

    def test_worst_error_both_orders(self):
        for errors in ([+1, -3], [-3, +1]):
            codes = list(EXPECTED)
            codes[2] += errors[0]
            codes[5] += errors[1]
            _, figures = self.run_codes(codes)
            self.assertEqual(figures["err_max_lsb"], 3)

    def test_first_conversion_counts(self):
        codes = list(EXPECTED)
        codes[0] -= 2
        _, figures = self.run_codes(codes)
        self.assertEqual(figures["err_max_lsb"], 2)

    def test_read_after_data_settle(self):
        # data change on DRDY's rising edge; a read on that edge would see the previous code
        codes, _ = self.run_codes(EXPECTED)
        self.assertEqual(codes[1][1], 3)

    def test_power_known_answer(self):
        _, figures = self.run_codes(EXPECTED, ptot=12.5e-6)
        self.assertAlmostEqual(figures["p_total_uw"], 12.5, places=6)

    def test_reference_power_apart(self):
        _, figures = self.run_codes(EXPECTED, ptot=12.5e-6, pref=4.25e-6)
        self.assertAlmostEqual(figures["p_ref_uw"], 4.25, places=6)
        self.assertAlmostEqual(figures["p_total_uw"], 12.5, places=6)

    def test_power_ramp_average(self):
        start = 5e-6
        stop = start + 7 * CONVERSION
        _, figures = self.run_codes(EXPECTED, ptot=lambda t: 20e-6 * (t - start) / (stop - start))
        self.assertAlmostEqual(figures["p_total_uw"], 10.0, delta=0.01)

    def test_missing_code_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.run_codes(EXPECTED[:-1])

    def test_driver_margin(self):
        # sampler off 20 ns before the drivers, on a 2 ns grid: 18 to 20 ns with the thresholds
        _, figures = self.run_codes(EXPECTED)
        self.assertGreater(figures["drv_margin_ns"], 17.5)
        self.assertLess(figures["drv_margin_ns"], 20.5)

    def test_mid_rail_data_fails(self):
        def half_bit(names, rows):
            column = names.index("v(d0)")
            for row in rows:
                row[column] = VDD / 2
        with self.assertRaises(adcmeas.MeasureError):
            self.run_codes(EXPECTED, extra=half_bit)

    def test_latch_off_rail_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.run_codes(EXPECTED, latch=lambda t: (0.9, 0.9))

    def test_latch_outputs_equal_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.run_codes(EXPECTED, latch=lambda t: (VDD, VDD))

    def test_transient_op_fails(self):
        write_log(self.folder, "Warning: source stepping failed\nNote: Transient op started\n")
        with self.assertRaises(adcmeas.MeasureError):
            self.run_codes(EXPECTED)


class RuntTest(unittest.TestCase):
    """Codes presented with DRDY around EN-low pulses, against the expected list in order; an
    entry marked optional is a conversion that a runt may abort."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = write_log(self.folder)

    def runt(self, codes, expect, **options):
        names, rows = conversion_table(codes, **options)
        table = write_table(self.folder, names, rows)
        entries = adcmeas.parse_expect(expect, optional_allowed=True)
        return adcmeas.runt_bench(table, entries, VDD, self.log, PERIOD)

    def test_known_answer(self):
        codes, _, figures = self.runt([600, 300], "600,300")
        self.assertEqual([code for _, code in codes], [600, 300])
        self.assertEqual(figures["err_max_lsb"], 0)

    def test_wrong_code_both_orders(self):
        for codes in ([576, 301], [599, 276]):
            _, _, figures = self.runt(codes, "600,300")
            self.assertEqual(figures["err_max_lsb"], 24)

    def test_extra_code_fails(self):
        # a conversion cut by a runt that still presents a code
        with self.assertRaises(adcmeas.MeasureError):
            self.runt([600, 457, 300], "600,300")

    def test_missing_code_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.runt([600], "600,300")

    def test_latch_off_rail_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.runt([600, 300], "600,300", latch=lambda time: (0.9, 0.9))

    def test_optional_conversion_aborted(self):
        _, expected, figures = self.runt([600, 300], "600,450?,300")
        self.assertEqual(expected, [600, 300])
        self.assertEqual(figures["err_max_lsb"], 0)

    def test_optional_conversion_presented(self):
        _, expected, figures = self.runt([600, 450, 300], "600,450?,300")
        self.assertEqual(expected, [600, 450, 300])
        self.assertEqual(figures["err_max_lsb"], 0)

    def test_optional_conversion_wrong_both_orders(self):
        for codes, error in (([600, 410, 300], 40), ([600, 450, 340], 40), ([640, 450, 300], 40)):
            _, _, figures = self.runt(codes, "600,450?,300")
            self.assertEqual(figures["err_max_lsb"], error)

    def test_required_conversion_missing_fails(self):
        # one code where two or three are expected
        with self.assertRaises(adcmeas.MeasureError):
            self.runt([600], "600,450?,300")

    def test_expect_garbled_fails(self):
        for text in ("600,,300", "600,x", "450?", "600,-3", ""):
            with self.subTest(text=text), self.assertRaises(adcmeas.MeasureError):
                adcmeas.parse_expect(text, optional_allowed=True)

    def test_optional_refused_for_codes(self):
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.parse_expect("600,450?", optional_allowed=False)


class TableTest(unittest.TestCase):

    def test_missing_file(self):
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.load_table(os.path.join(CASES, "no_such_table.dat"))

    def test_garbled_line(self):
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.load_table(os.path.join(CASES, "garbled_table.dat"))

    def test_short_line(self):
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.load_table(os.path.join(CASES, "short_line_table.dat"))

    def test_missing_column(self):
        _, columns = adcmeas.load_table(os.path.join(CASES, "two_rows_table.dat"))
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.column(columns, "v(drdy)")

    def test_missing_log(self):
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.check_log(os.path.join(CASES, "no_such.log"))

    def test_crossing_edges(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 1.0, 0.0]
        self.assertEqual(adcmeas.crossings(time, values, 0.5, "rise"), [0.5])
        self.assertEqual(adcmeas.crossings(time, values, 0.5, "fall"), [2.5])


class RunTimeTest(unittest.TestCase):

    def test_known_time(self):
        folder = tempfile.mkdtemp()
        deck = os.path.join(folder, "run.sp")
        table = os.path.join(folder, "table.dat")
        for path in (deck, table):
            open(path, "w").close()
        os.utime(deck, (1000.0, 1000.0))
        os.utime(table, (1240.0, 1240.0))
        self.assertAlmostEqual(adcmeas.deck_seconds(deck, table), 240.0)
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.deck_seconds(table, deck)

    def test_missing_deck(self):
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.deck_seconds(os.path.join(CASES, "no_such.sp"), os.path.join(CASES, "two_rows_table.dat"))


class WakeTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = write_log(self.folder)

    def two_wakes(self, first_codes, settled_codes, enables=(1e-6, 30e-6), ready_delay=6.5e-6,
                  stop=None, top=lambda time: 0.8, power=lambda time: 20e-6):
        step = 2e-9
        stop = stop or enables[1] + ready_delay + CONVERSION + 2 * PERIOD
        readies = []
        for enable, first, settled in zip(enables, first_codes, settled_codes):
            readies += [(enable + ready_delay, first), (enable + ready_delay + CONVERSION, settled)]
        names = ["time", "v(clk)", "v(en)", "v(drdy)"] + adcmeas.DATA_NAMES + [
            "v(xadc.cmp)", "v(xadc.cmpb)", "v(xadc.top)", "ptot"]
        rows = []
        for index in range(int(stop / step) + 1):
            time = index * step
            clock = VDD if (time % PERIOD) < PERIOD / 2 else 0.0
            enabled = (enables[0] < time < enables[0] + 20e-6) or time > enables[1]
            drdy, code = 0.0, 0
            for ready, value in readies:
                if time >= ready:
                    code = value
                if ready <= time < ready + PERIOD:
                    drdy = VDD
            rows.append([time, clock, VDD if enabled else 0.0, drdy]
                        + [VDD * ((code >> bit) & 1) for bit in range(9, -1, -1)]
                        + [0.0, VDD, top(time), power(time)])
        return write_table(self.folder, names, rows)

    def test_known_answer(self):
        table = self.two_wakes([3, 1020], [5, 1020])
        rows, figures = adcmeas.wake_bench(table, VDD, self.log, PERIOD)
        self.assertEqual(figures["first_err_lsb"], 2)
        self.assertAlmostEqual(figures["first_code_periods"], 6.5e-6 / CONVERSION, places=3)
        self.assertEqual([(row[1], row[2]) for row in rows], [(3, 5), (1020, 1020)])

    def test_worst_wake_both_orders(self):
        for firsts, settled in (([4, 1016], [3, 1020]), ([1019, 7], [1020, 3])):
            table = self.two_wakes(firsts, settled)
            _, figures = adcmeas.wake_bench(table, VDD, self.log, PERIOD)
            self.assertEqual(figures["first_err_lsb"], 4)

    def test_top_lowest_both_wakes(self):
        for dips in ((-0.02, -0.12), (-0.12, -0.02)):
            def top(time):
                if 8e-6 < time < 8.01e-6:
                    return dips[0]
                if 37e-6 < time < 37.01e-6:
                    return dips[1]
                return 0.8
            table = self.two_wakes([3, 1020], [3, 1020], top=top)
            _, figures = adcmeas.wake_bench(table, VDD, self.log, PERIOD)
            self.assertAlmostEqual(figures["top_min_v"], -0.12)

    def test_wake_energy(self):
        # 20 uW for the 6.5 us from EN to the first DRDY
        table = self.two_wakes([3, 1020], [3, 1020])
        rows, figures = adcmeas.wake_bench(table, VDD, self.log, PERIOD)
        self.assertAlmostEqual(figures["wake_energy_nj"], 0.13, places=3)
        self.assertAlmostEqual(rows[0][4], 0.13e-9, places=12)

    def test_wake_energy_worst_both_orders(self):
        for early, late in ((40e-6, 20e-6), (20e-6, 40e-6)):
            table = self.two_wakes([3, 1020], [3, 1020],
                                   power=lambda time: early if time < 20e-6 else late)
            _, figures = adcmeas.wake_bench(table, VDD, self.log, PERIOD)
            self.assertAlmostEqual(figures["wake_energy_nj"], 0.26, places=3)

    def test_wake_without_power_fails(self):
        table = self.two_wakes([3, 1020], [3, 1020])
        with open(table) as handle:
            lines = handle.read().splitlines()
        with open(table, "w") as handle:
            handle.write("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.wake_bench(table, VDD, self.log, PERIOD)

    def test_one_code_fails(self):
        # the run ends before the second wake's settled code
        table = self.two_wakes([3, 1020], [3, 1020], stop=30e-6 + 6.5e-6 + 2 * PERIOD)
        with self.assertRaises(adcmeas.MeasureError):
            adcmeas.wake_bench(table, VDD, self.log, PERIOD)


class SleepTest(unittest.TestCase):
    """EN high from 0.5 us to 4 us with six strobes in it, then power-down to 10 us."""

    ENTRY = 4e-6

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = write_log(self.folder)

    def table(self, current, levels=(0.0, 0.0), top=None, hold=None, strobes=6, falls=1,
              input_current=lambda t: 0.0):
        names = ["time", "itot", "ivin", "v(en)", "v(xadc.vdds)", "v(xadc.cmp)", "v(xadc.cmpb)",
                 "v(xadc.top)", "v(xadc.vh)", "v(xadc.vcm)", "v(xadc.cclk)",
                 "v(xadc.tprk)", "v(xadc.smpk)"]
        top = top or (lambda t: 0.8 if t < self.ENTRY else 0.0)
        hold = hold or (lambda t: 0.8 if t < self.ENTRY else 0.0)
        rows = []
        for index in range(2001):
            time = index * 5e-9
            enabled = 0.5e-6 < time < self.ENTRY or (falls == 2 and 2e-6 < time < 3e-6)
            if falls == 2 and 1.9e-6 < time < 2e-6:
                enabled = False
            awake = time < self.ENTRY
            strobe = any(1e-6 + k * 0.4e-6 <= time < 1.1e-6 + k * 0.4e-6 for k in range(strobes))
            rows.append([time, current(time), input_current(time), VDD if enabled else 0.0,
                         VDD if awake else 0.01, 0.0, VDD, top(time), hold(time),
                         0.8 if awake else 0.0, VDD if strobe else 0.0,
                         VDD if awake else levels[0], VDD if awake else levels[1]])
        return write_table(self.folder, names, rows)

    def sleep(self, table, cycles=13, decisions=6):
        return adcmeas.sleep_bench(table, VDD, self.log, PERIOD, cycles, decisions)

    def test_known_current(self):
        figures = self.sleep(self.table(lambda t: 42e-9))
        self.assertAlmostEqual(figures["i_sleep_na"], 42.0, places=6)
        self.assertAlmostEqual(figures["vdds_v"], 0.01)

    def test_input_current_known_answer(self):
        # 3 nA out of the input source after the entry, 95 nA before; the sign is dropped
        for sign in (1, -1):
            figures = self.sleep(self.table(lambda t: 42e-9,
                                            input_current=lambda t: sign * (95e-9 if t < 4.99e-6 else 3e-9)))
            self.assertAlmostEqual(figures["i_vin_na"], 3.0, places=3)
            self.assertAlmostEqual(figures["i_sleep_na"], 42.0, places=6)

    def test_missing_input_current_fails(self):
        names = ["time", "itot", "v(en)", "v(xadc.vdds)", "v(xadc.cmp)", "v(xadc.cmpb)",
                 "v(xadc.top)", "v(xadc.vh)", "v(xadc.tprk)"]
        rows = [[index * 5e-9, 1e-9, VDD if 100 < index < 800 else 0.0, 0.0, 0.0, VDD, 0.0, 0.0, 0.0]
                for index in range(2001)]
        table = write_table(self.folder, names, rows)
        with self.assertRaises(adcmeas.MeasureError):
            self.sleep(table, decisions=None)

    def test_window_at_end(self):
        # 100 nA until just before 5 us, then 10 nA: the window of 13 cycles (5 us) ends the run at 10 us
        figures = self.sleep(self.table(lambda t: 100e-9 if t < 4.99e-6 else 10e-9))
        self.assertAlmostEqual(figures["i_sleep_na"], 10.0, places=3)

    def test_gated_max_both_orders(self):
        for levels in ((0.3, 0.05), (0.05, 0.3)):
            figures = self.sleep(self.table(lambda t: 1e-9, levels))
            self.assertAlmostEqual(figures["gated_max_v"], 0.3)

    def test_awake_levels_not_counted(self):
        # controls and VDDS sit at VDD before EN falls; only the window counts
        figures = self.sleep(self.table(lambda t: 1e-9, (0.02, 0.0)))
        self.assertAlmostEqual(figures["gated_max_v"], 0.02)

    def test_entry_dip_known_answer(self):
        def dip(t):
            if t < self.ENTRY:
                return 0.8
            return -0.2 if self.ENTRY + 20e-9 < t < self.ENTRY + 60e-9 else 0.0
        figures = self.sleep(self.table(lambda t: 1e-9, top=dip))
        self.assertAlmostEqual(figures["entry_top_min_v"], -0.2)
        self.assertAlmostEqual(figures["entry_vh_min_v"], 0.0)

    def test_entry_dips_both_orders(self):
        def dip(depth):
            return lambda t: 0.8 if t < self.ENTRY else (depth if t < self.ENTRY + 50e-9 else 0.0)
        for first, second in ((-0.1, -0.3), (-0.3, -0.1)):
            figures = self.sleep(self.table(lambda t: 1e-9, top=dip(first), hold=dip(second)))
            self.assertAlmostEqual(figures["entry_top_min_v"], first)
            self.assertAlmostEqual(figures["entry_vh_min_v"], second)

    def test_highest_of_both_orders(self):
        def peak(height):
            return lambda t: 0.8 if t < self.ENTRY else (height if t < self.ENTRY + 50e-9 else 0.0)
        for first, second in ((1.7, 1.2), (1.2, 1.7)):
            figures = self.sleep(self.table(lambda t: 1e-9, top=peak(first), hold=peak(second)))
            self.assertAlmostEqual(figures["entry_below_vdd_v"], VDD - 1.7)

    def test_dip_before_entry_not_counted(self):
        def early(t):
            return -0.4 if 2e-6 < t < 2.1e-6 else (0.8 if t < self.ENTRY else 0.0)
        figures = self.sleep(self.table(lambda t: 1e-9, top=early))
        self.assertAlmostEqual(figures["entry_top_min_v"], 0.0)

    def test_wrong_decision_count_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.sleep(self.table(lambda t: 1e-9, strobes=5))

    def test_no_power_down_fails(self):
        self.ENTRY = 20e-6
        with self.assertRaises(adcmeas.MeasureError):
            self.sleep(self.table(lambda t: 1e-9))

    def test_two_power_downs_fail(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.sleep(self.table(lambda t: 1e-9, falls=2), decisions=None)

    def test_window_before_entry_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.sleep(self.table(lambda t: 1e-9), cycles=20)

    def test_missing_top_fails(self):
        names = ["time", "itot", "v(en)", "v(xadc.vdds)", "v(xadc.cmp)", "v(xadc.cmpb)",
                 "v(xadc.tprk)"]
        rows = [[index * 5e-9, 1e-9, VDD if index < 800 else 0.0, 0.0, 0.0, VDD, 0.0]
                for index in range(2001)]
        table = write_table(self.folder, names, rows)
        with self.assertRaises(adcmeas.MeasureError):
            self.sleep(table, decisions=None)

    def test_garbled_table_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.sleep(os.path.join(CASES, "garbled_table.dat"))


class NyquistTest(unittest.TestCase):
    """Codes against the source at each TPR fall, 11.5 cycles before DRDY falls."""

    LSB = VREF / 1024
    FIRST_READY = 6e-6

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = write_log(self.folder)

    def table(self, codes, source, tpr_rise_only=False):
        readies = [self.FIRST_READY + index * CONVERSION for index in range(len(codes))]
        holds = [ready - 10.5 * PERIOD for ready in readies]
        names = ["time", "v(clk)", "v(drdy)"] + adcmeas.DATA_NAMES + [
            "v(vin_src)", "v(xadc.tprk)", "v(xadc.cmp)", "v(xadc.cmpb)"]
        rows = []
        stop = readies[-1] + 2 * PERIOD
        step = 2e-9
        for index in range(int(stop / step) + 1):
            time = index * step
            code = 0
            drdy = 0.0
            for number, ready in enumerate(readies):
                if time >= ready:
                    code = codes[number]
                if ready <= time < ready + PERIOD:
                    drdy = VDD
            tracking = any(hold - 2 * PERIOD <= time < hold for hold in holds)
            if tpr_rise_only:
                tracking = tracking or time >= holds[0]
            bits = [VDD * ((code >> bit) & 1) for bit in range(9, -1, -1)]
            clock = VDD if (time % PERIOD) < PERIOD / 2 else 0.0
            rows.append([time, clock, drdy] + bits + [source(time), VDD if tracking else 0.0,
                                                        VDD, 0.0])
        return write_table(self.folder, names, rows), holds

    def run_bench(self, table):
        return adcmeas.nyquist_bench(table, VDD, VREF, self.log, PERIOD)[1]

    def sine(self, time):
        # -0.5 dBFS at 11/24 of the sample rate, as in the deck
        return VREF / 2 + 0.944 * VREF / 2 * math.sin(2 * math.pi * 11 / 24 / CONVERSION * time)

    def codes(self, holds, shift=0.0, offset=0, bump=None):
        codes = [int(self.sine(hold - shift) / self.LSB) + offset for hold in holds]
        if bump is not None:
            codes[bump] += 3
        return codes

    def test_delay_and_offset(self):
        # codes of the source 10 ns before each hold, 2 LSB high; the 2 ns grid of the table
        # moves each TPR fall by up to 1 ns
        _, holds = self.table([0] * 24, self.sine)
        table, _ = self.table(self.codes(holds, shift=10e-9, offset=2), self.sine)
        figures = self.run_bench(table)
        self.assertEqual(figures["codes"], 24)
        self.assertAlmostEqual(figures["delay_ns"], 10.0, delta=1.5)
        self.assertAlmostEqual(figures["err_mean_lsb"], 2.0, delta=0.2)
        self.assertLess(figures["err_rms_lsb"], 0.4)

    def test_delay_sign(self):
        # codes of the source 10 ns after each hold give a negative delay
        _, holds = self.table([0] * 24, self.sine)
        table, _ = self.table(self.codes(holds, shift=-10e-9), self.sine)
        self.assertAlmostEqual(self.run_bench(table)["delay_ns"], -10.0, delta=1.5)

    def test_one_wrong_code(self):
        # one code of 24 three LSB high stands out of the quantisation
        _, holds = self.table([0] * 24, self.sine)
        clean, _ = self.table(self.codes(holds, shift=10e-9), self.sine)
        quiet = self.run_bench(clean)
        bumped, _ = self.table(self.codes(holds, shift=10e-9, bump=7), self.sine)
        figures = self.run_bench(bumped)
        self.assertLess(quiet["err_max_lsb"], 0.8)
        self.assertGreater(figures["err_max_lsb"], 2.3)
        self.assertGreater(figures["err_rms_lsb"], quiet["err_rms_lsb"] + 0.2)

    def test_constant_source_fails(self):
        table, _ = self.table([5, 5, 5, 5, 5], lambda time: 5.5 * self.LSB)
        with self.assertRaises(adcmeas.MeasureError):
            self.run_bench(table)

    def test_missing_hold_fails(self):
        table, _ = self.table([10, 20, 30], lambda time: 0.1, tpr_rise_only=True)
        with self.assertRaises(adcmeas.MeasureError):
            self.run_bench(table)

    def test_missing_source_fails(self):
        names = ["time", "v(clk)", "v(drdy)"] + adcmeas.DATA_NAMES + [
            "v(xadc.tprk)", "v(xadc.cmp)", "v(xadc.cmpb)"]
        rows = [[index * 1e-9, 0.0, 0.0] + [0.0] * 10 + [0.0, VDD, 0.0] for index in range(100)]
        with self.assertRaises(adcmeas.MeasureError):
            self.run_bench(write_table(self.folder, names, rows))

    def test_garbled_table_fails(self):
        with self.assertRaises(adcmeas.MeasureError):
            self.run_bench(os.path.join(CASES, "garbled_table.dat"))


if __name__ == "__main__":
    unittest.main()
