"""Tests of scripts/measure.py: known answers tight enough to catch a factor of 2
or a swapped sign, both orders wherever a figure picks a worst or a larger
value, and missing or garbled input, which must fail."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import measure as m  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "measure.py")


def grid(stop, step):
    n = int(round(stop / step))
    return [k * step for k in range(n + 1)]


def write(columns, text=None):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    if text is None:
        names = list(columns)
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    else:
        handle.write(text)
    handle.close()
    return handle.name


def table(columns):
    return " ".join(columns) + "\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in zip(*columns.values()))


def write_op_and_tran(op, tran):
    """A file as the xover and halves decks write it: the operating points' table, then the transient's."""
    return write(None, table(op) + table(tran))


def op_record(zero, dc_pos, dc_neg, ncode=32, code=30, vdd=1.8):
    """Three operating points: VIN at 0.58, 0.60 and 0.62 V; VREC - VREF at zero + dc_neg, zero and
    zero + dc_pos; the code pins' levels (most significant first) of `code` and `ncode`."""
    record = {"v-sweep": [0.58, 0.60, 0.62], "vin": [0.58, 0.60, 0.62],
              "vrec": [0.3 + zero + dc_neg, 0.3 + zero, 0.3 + zero + dc_pos], "vref": [0.3] * 3, "vdd": [vdd] * 3}
    for name, value in (("d", code), ("n", ncode)):
        for k in range(5, -1, -1):
            record[f"{name}{k}"] = [vdd * ((value >> k) & 1)] * 3
    return record


def cli(*args, env=None):
    done = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          env=None if env is None else dict(os.environ, **env))
    return done.returncode, done.stdout


class Primitives(unittest.TestCase):
    def test_window_mean_rectified_sine(self):
        # mean of A|sin| over whole periods is 2A/pi: catches a factor of 2 and a missing abs.
        t = grid(40e-6, 10e-9)
        y = [0.3 + 0.5 * abs(math.sin(2 * math.pi * 50e3 * a)) for a in t]
        self.assertAlmostEqual(m.window_mean(t, y, 0, 40e-6), 0.3 + 2 * 0.5 / math.pi, places=5)

    def test_window_mean_outside_fails(self):
        t = grid(1e-6, 1e-8)
        with self.assertRaises(m.MeasureError):
            m.window_mean(t, t, 0, 2e-6)
        with self.assertRaises(m.MeasureError):
            m.window_mean(t, t, 0.5e-6, 0.5e-6)

    def test_linearity_known(self):
        x = [2, 5, 10, 20, 50, 100, 150, 200]
        self.assertAlmostEqual(m.linearity_pct_fs(x, [0.01 + 0.0032 * v for v in x]), 0, places=9)
        # one point 6.4 mV high on a 0.64 V full scale bends the fit; computed by hand from the normal equations
        y = [0.0032 * v for v in x]
        y[3] += 0.0064
        a, b = m.line_fit(x, y)
        worst = max(abs(v - (a + b * u)) for u, v in zip(x, y))
        self.assertAlmostEqual(m.linearity_pct_fs(x, y), 100 * worst / (a + b * 200), places=9)
        self.assertGreater(m.linearity_pct_fs(x, y), 0.8)
        self.assertLess(m.linearity_pct_fs(x, y), 1.0)

    def test_linearity_falling_fails(self):
        with self.assertRaises(m.MeasureError):
            m.linearity_pct_fs([1, 2, 3], [0.0, -1.0, -2.0])

    def test_crossover_both_orders(self):
        self.assertAlmostEqual(m.crossover_pct(0.01, 0.11, 0.105), 5.0)   # 500 kHz low
        self.assertAlmostEqual(m.crossover_pct(0.01, 0.11, 0.115), 5.0)   # 500 kHz high: same absolute figure
        self.assertAlmostEqual(m.crossover_pct(0.0, 0.2, 0.1), 50.0)      # a factor of 2 is 50%, not 100%
        with self.assertRaises(m.MeasureError):
            m.crossover_pct(0.2, 0.1, 0.1)                                # mean below the zero level

    def test_imbalance_both_orders(self):
        self.assertAlmostEqual(m.imbalance_pct(0.10, 0.097), 3.0)
        self.assertAlmostEqual(m.imbalance_pct(0.097, 0.10), 3.0)
        self.assertAlmostEqual(m.imbalance_pct(0.05, 0.10), 50.0)
        with self.assertRaises(m.MeasureError):
            m.imbalance_pct(-0.1, -0.2)

    def test_half_wave_peaks_follow_input_sign(self):
        f = 500e3
        t = grid(20e-6, 5e-9)
        vin = [0.6 + 0.02 * math.sin(2 * math.pi * f * a) for a in t]
        rec = [(0.11 if s > 0 else 0.10) * abs(s) for s in (math.sin(2 * math.pi * f * a) for a in t)]
        p_pos, p_neg = m.half_wave_peaks(t, vin, rec, 0, 20e-6, 0.0)
        self.assertAlmostEqual(p_pos, 0.11, places=4)
        self.assertAlmostEqual(p_neg, 0.10, places=4)
        # the input inverted: the peaks swap
        vin_inv = [1.2 - v for v in vin]
        p_pos, p_neg = m.half_wave_peaks(t, vin_inv, rec, 0, 20e-6, 0.0)
        self.assertAlmostEqual(p_pos, 0.10, places=4)
        self.assertAlmostEqual(p_neg, 0.11, places=4)

    def test_sampled_peak_between_samples(self):
        # a sine's peak falls between coarse, unequal steps: the refined peak is
        # within 0.05% whatever the phase, where the largest sample is 1-3% low
        for phase in (0.0, 0.31, 0.5, 0.77):
            t = [(k + phase) / 16 for k in range(9)]
            t = [a + 0.004 * (k % 2) for k, a in enumerate(t)]
            y = [2.0 * math.sin(2 * math.pi * a) for a in t]
            self.assertAlmostEqual(m.sampled_peak(t, y), 2.0, delta=2.0 * 5e-4)
        # the peak at a record's end is the last sample (no neighbour to refine with)
        self.assertEqual(m.sampled_peak([0, 1, 2], [0.0, 1.0, 3.0]), 3.0)
        # a flat top is not pushed up
        self.assertEqual(m.sampled_peak([0, 1, 2], [1.0, 1.0, 1.0]), 1.0)

    def test_settled_time_exponential(self):
        t = grid(100e-6, 10e-9)
        tau = 10e-6
        y = [1e-3 * math.exp(-a / tau) for a in t]
        # within 0.1 mV of 0 from tau ln(10) = 23.03 us
        self.assertAlmostEqual(m.settled_time(t, y, 0.0, 1e-4, 0.0), tau * math.log(10), delta=2e-8)
        # a later excursion moves the answer
        y2 = list(y)
        y2[t.index(60e-6)] = 5e-4
        self.assertGreater(m.settled_time(t, y2, 0.0, 1e-4, 0.0), 60e-6)

    def test_first_rise(self):
        t = [0, 1, 2, 3, 4]
        y = [0, 0, 1, 1, 0]
        self.assertAlmostEqual(m.first_rise(t, y, 0.5), 1.5)
        with self.assertRaises(m.MeasureError):
            m.first_rise(t, y, 0.5, after=2.5)

    def test_code_of(self):
        self.assertEqual(m.code_of([0, 1.8, 0, 1.8, 0, 0], 1.8), 20)
        self.assertEqual(m.code_of([1.8, 0, 0, 0, 0, 0], 1.8), 32)   # most significant first, not last
        with self.assertRaises(m.MeasureError):
            m.code_of([0, 0.9, 0, 0, 0, 0], 1.8)


class Reading(unittest.TestCase):
    def test_garbled_line_fails(self):
        path = write(None, "time vrec vref\n0 0.3 0.3\n1e-6 0.3 oops\n2e-6 0.3 0.3\n")
        with self.assertRaises(m.MeasureError):
            m.read_wrdata(path)

    def test_short_row_fails(self):
        path = write(None, "time vrec vref\n0 0.3 0.3\n1e-6 0.3\n2e-6 0.3 0.3\n")
        with self.assertRaises(m.MeasureError):
            m.read_wrdata(path)

    def test_missing_file_and_vector_fail(self):
        with self.assertRaises(m.MeasureError):
            m.read_wrdata("/nonexistent/lin.dat")
        path = write({"time": [0, 1, 2], "vrec": [0, 0, 0]})
        with self.assertRaises(m.MeasureError):
            m.lin(m.read_wrdata(path))

    def test_time_backwards_fails(self):
        path = write({"time": [0, 2, 1], "vrec": [0, 0, 0]})
        with self.assertRaises(m.MeasureError):
            m.read_wrdata(path)

    def test_cli_missing_file_prints_no_figure(self):
        code, out = cli("lin", "/nonexistent/lin.dat")
        self.assertEqual(code, 1)
        self.assertTrue(out.startswith("Error"))
        self.assertNotIn("err_pct_fs =", out)


def lin_record(gain, bend=0.0, fcar=50e3):
    t = grid(m.SEGMENT * len(m.LIN_AMPLITUDES_MV), 50e-9)
    vrec = []
    for a in t:
        k = min(int(a / m.SEGMENT), len(m.LIN_AMPLITUDES_MV) - 1)
        amp = m.LIN_AMPLITUDES_MV[k] * 1e-3
        peak = gain * amp + bend * (amp / 0.2) ** 2
        vrec.append(0.3 + peak * abs(math.sin(2 * math.pi * fcar * a)))
    return {"time": t, "vrec": vrec, "vout": list(vrec), "vref": [0.3] * len(t)}


class Benches(unittest.TestCase):
    def test_lin_straight_and_bent(self):
        straight = m.lin(m.read_wrdata(write(lin_record(5.0))))
        self.assertLess(straight["err_pct_fs"], 0.01)
        self.assertAlmostEqual(straight["mean_200mv_v"], 2 / math.pi, places=3)
        # a quadratic bend of 20 mV peak at full scale; the best line leaves a known residue
        x = [a * 1e-3 for a in m.LIN_AMPLITUDES_MV]
        y = [(2 / math.pi) * (5.0 * a + 0.02 * (a / 0.2) ** 2) for a in x]
        expect = m.linearity_pct_fs(x, y)
        bent = m.lin(m.read_wrdata(write(lin_record(5.0, bend=0.02))))
        self.assertAlmostEqual(bent["err_pct_fs"], expect, delta=0.01)
        self.assertGreater(bent["err_pct_fs"], 0.2)

    def test_settle_residue(self):
        # VOUT 1.28 mV above VREC in the 200 mV window only (2 mV in 0.64 V full scale = 0.2% FS);
        # the same figure whichever side VOUT lies on
        for sign in (1, -1):
            record = lin_record(5.0)
            t = record["time"]
            record["vout"] = [v + (sign * 1.28e-3 if a >= 1400e-6 else 0.0) for a, v in zip(t, record["vrec"])]
            figures = m.lin(m.read_wrdata(write(record)))
            self.assertAlmostEqual(figures["settle_pct_fs"], 100 * 1.28e-3 / (5.0 * 0.2 * 2 / math.pi), delta=0.01)
        self.assertLess(m.lin(m.read_wrdata(write(lin_record(5.0))))["settle_pct_fs"], 1e-6)

    def test_lin_short_record_fails(self):
        record = lin_record(5.0)
        n = len(record["time"]) // 2
        short = {k: v[:n] for k, v in record.items()}
        code, out = cli("lin", write(short))
        self.assertEqual(code, 1)
        self.assertNotIn("err_pct_fs", out)

    def xover_record(self, m500_gain, pos_gain=1.0, neg_gain=1.0):
        t = grid(3 * m.SEGMENT, 10e-9)
        vin, vrec = [], []
        for a in t:
            k = int(a / m.SEGMENT)
            f, amp, g = [(50e3, 0.0, 1.0), (50e3, 0.02, 1.0), (500e3, 0.02, m500_gain)][min(k, 2)]
            s = math.sin(2 * math.pi * f * a)
            vin.append(0.6 + amp * s)
            half = pos_gain if s > 0 else neg_gain
            vrec.append(0.31 + g * half * 5.0 * amp * abs(s))
        return {"time": t, "vin": vin, "vrec": vrec, "vout": list(vrec), "vref": [0.3] * len(t)}

    def xover_figures(self, record, op=None):
        return m.xover(*m.read_op_and_tran(write_op_and_tran(op or op_record(0.01, 0.1, 0.1), record)))

    def test_xover_known(self):
        figures = self.xover_figures(self.xover_record(0.95))
        self.assertAlmostEqual(figures["zero_v"], 0.01, places=5)
        self.assertAlmostEqual(figures["err_pct"], 5.0, delta=0.05)
        self.assertLess(figures["imbalance_pct"], 0.1)
        low = self.xover_figures(self.xover_record(1.0, pos_gain=1.0, neg_gain=0.96))
        high = self.xover_figures(self.xover_record(1.0, pos_gain=0.96, neg_gain=1.0))
        self.assertAlmostEqual(low["imbalance_pct"], 4.0, delta=0.05)
        self.assertAlmostEqual(high["imbalance_pct"], 4.0, delta=0.05)
        self.assertGreater(low["p_pos_v"], low["p_neg_v"])
        self.assertLess(high["p_pos_v"], high["p_neg_v"])
        self.assertLess(figures["settle_pct"], 1e-6)
        unsettled = self.xover_record(1.0)
        unsettled["vout"] = [v + (1e-3 if 360e-6 <= a <= 400e-6 else 0.0) for a, v in zip(unsettled["time"], unsettled["vrec"])]
        self.assertAlmostEqual(self.xover_figures(unsettled)["settle_pct"], 100 * 1e-3 / (5.0 * 0.02 * 2 / math.pi), delta=0.05)

    def test_xover_dc_and_dynamic_both_orders(self):
        # 500 kHz peaks 0.1 and 0.096 V (+4.0 %); DC levels 0.099 and 0.1 V (-1.0 %): the carrier's
        # own part is +5.0 %, and the same size with both halves swapped
        for sign, pos, neg, dc_pos, dc_neg in ((1, 1.0, 0.96, 0.099, 0.1), (-1, 0.96, 1.0, 0.1, 0.099)):
            figures = self.xover_figures(self.xover_record(1.0, pos_gain=pos, neg_gain=neg),
                                         op_record(0.01, dc_pos, dc_neg))
            self.assertAlmostEqual(figures["imb_dc_pct"], sign * -1.0, delta=1e-6)
            self.assertAlmostEqual(figures["imb_500k_pct"], sign * 4.0, delta=0.01)
            self.assertAlmostEqual(figures["dyn_abs_pct"], 5.0, delta=0.01)
            self.assertAlmostEqual(figures["dc_pos_v"], dc_pos, delta=1e-9)
            self.assertAlmostEqual(figures["imbalance_pct"], 4.0, delta=0.05)

    def test_xover_without_operating_points_fails(self):
        path = write(self.xover_record(1.0))
        code, out = cli("xover", path)
        self.assertEqual(code, 1)
        self.assertNotIn("err_pct", out)

    def main_record(self, vout_of, done_at, code_bits, idd=90e-6, ncode_bits=(1, 0, 0, 0, 0, 0),
                    pos_gain=1.0, neg_gain=1.0, bcode_bits=(1, 0, 0, 0, 0, 0)):
        """A main record: VOUT from vout_of; VIN and VREC carry the 20 mV, 500 kHz segment (VREC's
        half-waves scaled by pos_gain and neg_gain) and the 200 mV, 50 kHz carrier; VREC rests 10 mV
        above VREF."""
        vdd = 1.8
        t = grid(m.MAIN_CARRIER[1], 20e-9)
        seg20, seg200 = m.MAIN_IMBALANCE[0] - 160e-6, m.MAIN_CARRIER[0] - 160e-6
        vin, vrec = [], []
        for a in t:
            if seg20 <= a < seg200:
                s, amp = math.sin(2 * math.pi * 500e3 * (a - seg20)), 0.02
            elif a >= seg200:
                s, amp = math.sin(2 * math.pi * 50e3 * (a - seg200)), 0.2
            else:
                s, amp = 0.0, 0.0
            vin.append(0.6 + amp * s)
            vrec.append(0.31 + (pos_gain if s > 0 else neg_gain) * 5.0 * amp * abs(s))
        record = {"time": t, "vin": vin, "vout": [vout_of(a) for a in t], "vref": [0.3] * len(t), "vrec": vrec,
                  "done": [vdd if a > done_at else 0.0 for a in t], "idd": [idd] * len(t), "supply": [vdd] * len(t)}
        for k, bit in zip(range(5, -1, -1), code_bits):
            record[f"code{k}"] = [vdd * bit if a > done_at - 3e-6 else 0.0 for a in t]
        for k, bit in zip(range(5, -1, -1), ncode_bits):
            record[f"ncode{k}"] = [vdd * bit for a in t]
        for k, bit in zip(range(5, -1, -1), bcode_bits):
            record[f"bcode{k}"] = [vdd * bit for a in t]
        return record

    def test_main_known(self):
        g, en, carrier = m.GAIN, m.MAIN_TRIM_EN, m.MAIN_CARRIER[0] - 160e-6
        last = en + 700e-6   # the last trial's step
        done = en + 793e-6

        def vout(a):
            if a <= en:
                return 0.3 + g * 2e-3                           # 2 mV input-referred before trim
            if a < last:
                return 0.3 + 5e-3 * math.exp(-(a - en) / 10e-6)
            if a < carrier:
                return 0.3 + g * 0.1e-3 + 1e-3 * math.exp(-(a - last) / 10e-6)
            return 0.3 + 0.64 * abs(math.sin(2 * math.pi * 50e3 * a)) * (math.pi / 2)

        figures = m.main(m.read_wrdata(write(self.main_record(vout, done, [0, 1, 0, 1, 1, 0]))))
        self.assertAlmostEqual(figures["offset_before_mv"], 2.0, places=3)
        self.assertAlmostEqual(figures["offset_after_mv"], 0.1, places=3)
        self.assertAlmostEqual(figures["vout_fs_v"], 0.64, places=3)
        self.assertAlmostEqual(figures["idd_ua"], 90.0, places=3)
        self.assertEqual(figures["code"], 22)
        self.assertEqual(figures["code_margin_lsb"], 22)
        # VOUT is within LSB/2 of its final value 10 us ln(1 mV / (LSB/2)) after the last step, before
        # TRIM_DONE: TRIM_DONE decides
        self.assertLess(10e-6 * math.log(1e-3 / (m.LSB_V / 2)), done - last)
        self.assertAlmostEqual(figures["trim_us"], 793.0, delta=0.2)
        self.assertEqual(figures["ncode"], 32)
        self.assertEqual(figures["ncode_margin_lsb"], 31)
        self.assertLess(figures["imbalance_pct"], 0.1)
        self.assertAlmostEqual(figures["p_pos_v"], 0.1, delta=0.001)
        self.assertLess(figures["before_drift_mv"], 1e-9)
        self.assertAlmostEqual(figures["imb_step_max_ns"], 20.0, delta=1e-3)

    def test_main_segment_step(self):
        # a 60 ns step inside the 500 kHz segment counts; one outside it (in the 50 kHz carrier) does not
        for at, expect in ((1600e-6, 60.0), (1800e-6, 20.0)):
            record = self.main_record(lambda a: 0.3, 1200e-6, [0] * 6)
            k = min(range(len(record["time"])), key=lambda i: abs(record["time"][i] - at))
            for name in record:
                del record[name][k:k + 2]
            figures = m.main(m.read_wrdata(write(record)))
            self.assertAlmostEqual(figures["imb_step_max_ns"], expect, delta=1e-3)

    def test_main_imbalance_both_orders(self):
        def vout(a):
            return 0.3

        low = m.main(m.read_wrdata(write(self.main_record(vout, 1200e-6, [0] * 6, pos_gain=1.0, neg_gain=0.96))))
        high = m.main(m.read_wrdata(write(self.main_record(vout, 1200e-6, [0] * 6, pos_gain=0.96, neg_gain=1.0))))
        self.assertAlmostEqual(low["imbalance_pct"], 4.0, delta=0.05)
        self.assertAlmostEqual(high["imbalance_pct"], 4.0, delta=0.05)
        self.assertGreater(low["p_pos_v"], low["p_neg_v"])
        self.assertLess(high["p_pos_v"], high["p_neg_v"])

    def test_main_before_drift(self):
        # VOUT falls 5.027 mV (1 mV at the input) linearly over the before window: the second half's
        # mean lies half of that below the first's, whichever way it moves
        start, stop = m.MAIN_BEFORE
        for sign in (1, -1):
            def vout(a, sign=sign):
                frac = min(max((a - start) / (stop - start), 0.0), 1.0)
                return 0.3 + sign * m.GAIN * 1e-3 * (1 - frac)

            figures = m.main(m.read_wrdata(write(self.main_record(vout, 1200e-6, [0] * 6))))
            self.assertAlmostEqual(figures["before_drift_mv"], 0.5, delta=0.005)

    def test_main_ncode_read(self):
        figures = m.main(m.read_wrdata(write(self.main_record(lambda a: 0.3, 1200e-6, [0] * 6,
                                                             ncode_bits=(0, 0, 0, 1, 1, 1)))))
        self.assertEqual(figures["ncode"], 7)
        self.assertEqual(figures["ncode_margin_lsb"], 7)

    def test_main_bcode_read(self):
        # BCODE read back at the end of the after window, each bit its own weight; the margin is the
        # distance to the nearer end, whichever end that is
        low = m.main(m.read_wrdata(write(self.main_record(lambda a: 0.3, 1200e-6, [0] * 6,
                                                          bcode_bits=(0, 0, 0, 1, 0, 1)))))
        self.assertEqual(low["bcode"], 5)
        self.assertEqual(low["bcode_margin_lsb"], 5)
        high = m.main(m.read_wrdata(write(self.main_record(lambda a: 0.3, 1200e-6, [0] * 6,
                                                           bcode_bits=(1, 1, 1, 0, 1, 0)))))
        self.assertEqual(high["bcode"], 58)
        self.assertEqual(high["bcode_margin_lsb"], 5)
        mid = m.main(m.read_wrdata(write(self.main_record(lambda a: 0.3, 1200e-6, [0] * 6))))
        self.assertEqual(mid["bcode"], 32)
        self.assertEqual(mid["bcode_margin_lsb"], 31)

    def test_main_missing_bcode_fails(self):
        record = self.main_record(lambda a: 0.3, 1200e-6, [0] * 6)
        del record["bcode3"]
        code, out = cli("main", write(record))
        self.assertEqual(code, 1)
        self.assertNotIn("bcode_margin_lsb", out)
        self.assertIn("bcode3", out)

    def test_main_missing_vector_fails(self):
        record = self.main_record(lambda a: 0.3, 1200e-6, [0] * 6)
        del record["ncode0"]
        code, out = cli("main", write(record))
        self.assertEqual(code, 1)
        self.assertNotIn("imbalance_pct", out)

    def test_main_late_settling_decides(self):
        en, carrier = m.MAIN_TRIM_EN, m.MAIN_CARRIER[0] - 160e-6
        step = en + 790e-6

        def vout(a):
            if a >= carrier:
                return 0.9
            return 0.3 + (4e-3 * math.exp(-(a - step) / 20e-6) if a > step else 4e-3)

        figures = m.main(m.read_wrdata(write(self.main_record(vout, en + 793e-6, [1, 0, 0, 0, 0, 0]))))
        expect = step + 20e-6 * math.log(4e-3 / (m.LSB_V / 2)) - en
        self.assertGreater(expect, 793e-6)
        self.assertAlmostEqual(figures["trim_us"], 1e6 * expect, delta=0.3)
        self.assertEqual(figures["code_margin_lsb"], 31)


def halves_tran(p_pos, p_neg, zero=0.004, end=m.HALVES_RECORD, step=10e-9):
    """The halves transient: 20 mV peak at 500 kHz from t = 0 on VCM, points every `step`; VREC - VREF
    rests `zero` above VREF and peaks p_pos over the half periods with VIN above VCM, p_neg below."""
    t = grid(end, step)
    vin, vrec = [], []
    for a in t:
        s = math.sin(2 * math.pi * 500e3 * a)
        vin.append(0.6 + 0.02 * s)
        vrec.append(0.3 + zero + (p_pos if s > 0 else p_neg) * abs(s))
    return {"time": t, "vin": vin, "vrec": vrec, "vref": [0.3] * len(t)}


class Halves(unittest.TestCase):
    def figures(self, op, tran, ncode=None):
        return m.halves(*m.read_op_and_tran(write_op_and_tran(op, tran)), ncode)

    def test_known_both_orders(self):
        # DC halves 0.100 and 0.098 V: +2.0 %; at 500 kHz 0.097 and 0.099 V: -2.0202 %; the carrier's
        # own part -4.0202 %; the positive half falls 3 % at 500 kHz, the negative one rises 1.0204 %.
        # Swapping both halves flips every signed figure and swaps the two halves' own figures.
        known = {"imb_dc_pct": 2.0, "imb_500k_pct": -100 * 0.002 / 0.099, "dyn_pct": -2.0 - 100 * 0.002 / 0.099}
        first = self.figures(op_record(0.004, 0.100, 0.098), halves_tran(0.097, 0.099))
        swapped = self.figures(op_record(0.004, 0.098, 0.100), halves_tran(0.099, 0.097))
        for name, value in known.items():
            self.assertAlmostEqual(first[name], value, delta=0.002, msg=name)
            self.assertAlmostEqual(swapped[name], -value, delta=0.002, msg=name)
        self.assertAlmostEqual(first["dyn_abs_pct"], 4.0202, delta=0.002)
        self.assertAlmostEqual(swapped["dyn_abs_pct"], 4.0202, delta=0.002)
        self.assertAlmostEqual(first["gpos_dyn_pct"], -3.0, delta=0.002)
        self.assertAlmostEqual(first["gneg_dyn_pct"], 100 * (0.099 / 0.098 - 1), delta=0.002)
        self.assertAlmostEqual(swapped["gpos_dyn_pct"], 100 * (0.099 / 0.098 - 1), delta=0.002)
        self.assertAlmostEqual(swapped["gneg_dyn_pct"], -3.0, delta=0.002)
        self.assertAlmostEqual(first["dc_zero_v"], 0.004, delta=1e-9)
        self.assertAlmostEqual(first["dc_pos_v"], 0.100, delta=1e-9)
        self.assertAlmostEqual(first["dc_neg_v"], 0.098, delta=1e-9)
        self.assertAlmostEqual(first["p_pos_v"], 0.097, delta=2e-6)
        self.assertAlmostEqual(first["p_neg_v"], 0.099, delta=2e-6)
        self.assertEqual((first["code"], first["ncode"]), (30, 32))

    def test_peaks_above_the_dc_zero(self):
        # the peaks are taken above the VCM operating point's level: a rest 4 mV higher in the
        # transient than at DC reads as 4 mV on both peaks
        figures = self.figures(op_record(0.004, 0.1, 0.1), halves_tran(0.096, 0.096, zero=0.008))
        self.assertAlmostEqual(figures["p_pos_v"], 0.1, delta=2e-6)
        self.assertAlmostEqual(figures["imb_500k_pct"], 0.0, delta=0.002)

    def test_null_code_read_and_checked(self):
        op = op_record(0.004, 0.1, 0.1, ncode=29)
        self.assertEqual(self.figures(op, halves_tran(0.1, 0.1), ncode="29.0")["ncode"], 29)
        with self.assertRaises(m.MeasureError):
            self.figures(op, halves_tran(0.1, 0.1), ncode="30")
        with self.assertRaises(m.MeasureError):
            self.figures(op_record(0.004, 0.1, 0.1, code=31), halves_tran(0.1, 0.1))
        path = write_op_and_tran(op, halves_tran(0.1, 0.1))
        code, out = cli("halves", path, env={"SIGNOFF_NCODE": "33"})
        self.assertEqual(code, 1)
        self.assertNotIn("dyn_pct", out)
        code, out = cli("halves", path, env={"SIGNOFF_NCODE": "29"})
        self.assertEqual(code, 0)
        self.assertIn("ncode = 29", out)

    def test_searched_null_code_any(self):
        # ncode = 64: the deck searched the DC null itself; whatever code the pins carry is read
        for found in (0, 17, 63):
            op = op_record(0.004, 0.1, 0.1, ncode=found)
            self.assertEqual(self.figures(op, halves_tran(0.1, 0.1), ncode="64.0")["ncode"], found)
        # any other code beyond 0..63 is still a mismatch with the pins
        with self.assertRaises(m.MeasureError):
            self.figures(op_record(0.004, 0.1, 0.1, ncode=63), halves_tran(0.1, 0.1), ncode="65")

    def assert_fails(self, text):
        code, out = cli("halves", write(None, text))
        self.assertEqual(code, 1, out)
        self.assertTrue(out.startswith("Error"))
        self.assertNotIn("dyn_pct", out)

    def test_missing_operating_point_line_fails(self):
        op = {name: values[:2] for name, values in op_record(0.004, 0.1, 0.098).items()}
        self.assert_fails(table(op) + table(halves_tran(0.1, 0.1)))
        # no operating points at all
        self.assert_fails(table(halves_tran(0.1, 0.1)))

    def test_garbled_operating_point_line_fails(self):
        good = table(op_record(0.004, 0.1, 0.098)).split("\n")
        tran = table(halves_tran(0.1, 0.1))
        words = good[2].split()
        for bad in (" ".join(words[:2] + ["3.04e-0x"] + words[3:]),    # VREC not a number
                    " ".join(words[:-1]),                              # a value short
                    "oops " + good[2],                                 # a stray word: a third header
                    good[2].replace("6.000", "6.100", 1)):             # the sweep is not 20 mV steps
            lines = list(good)
            lines[2] = bad
            self.assert_fails("\n".join(lines) + tran)

    def test_dc_half_below_the_rest_fails(self):
        with self.assertRaises(m.MeasureError):
            self.figures(op_record(0.004, 0.1, -0.001), halves_tran(0.1, 0.1))

    def test_short_record_fails(self):
        self.assert_fails(table(op_record(0.004, 0.1, 0.098)) + table(halves_tran(0.1, 0.1, end=150e-6)))


def startup_record(t_vout_tau=20e-6, idd_step_at=1.1e-3, end=2.5e-3):
    """VDD ramps 0 to 1.8 V in 1 ms; VOUT settles exponentially from 0.5 V to 0.31 V after the ramp;
    the supply current steps to its final 100 uA at idd_step_at."""
    t = grid(end, 1e-6)
    vdd = [1.8 * min(a / 1e-3, 1.0) for a in t]
    vout = [0.31 + (0.19 * math.exp(-(a - 1e-3) / t_vout_tau) if a > 1e-3 else 0.19) for a in t]
    idd = [100e-6 if a >= idd_step_at else 50e-6 for a in t]
    return {"time": t, "vout": vout, "vref": [0.3] * len(t), "idd": idd, "supply": vdd}


class Startup(unittest.TestCase):
    def test_known(self):
        # VOUT within 1 mV: 20 us ln(190) after the ramp's end = 100 us + 104.9 us after VDD at 90%
        # the supply current steps at 1.25 ms, 350 us after VDD at 90%: it is the later, and decides
        figures = m.startup(m.read_wrdata(write(startup_record(idd_step_at=1.25e-3))))
        self.assertAlmostEqual(figures["vout_ready_us"], 100 + 20 * math.log(190), delta=1.5)
        self.assertAlmostEqual(figures["idd_ready_us"], 350, delta=1.5)
        self.assertAlmostEqual(figures["ready_us"], 350, delta=1.5)
        # now VOUT is the later, and decides
        late_vout = m.startup(m.read_wrdata(write(startup_record(t_vout_tau=60e-6, idd_step_at=1.0e-3))))
        self.assertAlmostEqual(late_vout["ready_us"], 100 + 60 * math.log(190), delta=1.5)
        self.assertAlmostEqual(late_vout["idd_ready_us"], 100, delta=1.5)
        self.assertAlmostEqual(m.startup(m.read_wrdata(write(startup_record())))["ready_us"],
                               100 + 20 * math.log(190), delta=1.5)

    def test_never_settles_fails(self):
        code, out = cli("startup", write(startup_record(idd_step_at=2.47e-3)))
        self.assertEqual(code, 1)
        self.assertNotIn("ready_us", out)

    def test_dead_top_fails(self):
        record = startup_record()
        record["idd"] = [0.0] * len(record["time"])
        with self.assertRaises(m.MeasureError):
            m.startup(record)

    def test_garbled_fails(self):
        code, out = cli("startup", write(None, text="time vout vref idd supply\n0 0.1 0.3 x 0\n1 2 3 4 5\n2 2 3 4 5\n"))
        self.assertEqual(code, 1)
        self.assertNotIn("ready_us", out)


def imb_step_run(p_pos, p_neg, step, zero=0.004):
    """One imb_step transient: the halves transient over imb_step's record (the first point is the rest)."""
    return halves_tran(p_pos, p_neg, zero, m.IMB_STEP_RECORD, step)


class ImbStep(unittest.TestCase):
    def figures(self, first, second):
        return m.imb_step(m.read_transients(write(None, table(first) + table(second)), 2))

    def test_known_both_orders(self):
        # 1.0 % at main's step, 0.6 % at half of it: 0.4 points; the same with the runs' halves swapped
        # (signed figures -1.0 and -0.6), and 1.6 points where the sign flips between the runs
        figures = self.figures(imb_step_run(0.100, 0.099, 20e-9), imb_step_run(0.100, 0.0994, 10e-9))
        self.assertAlmostEqual(figures["imbalance_main_step_pct"], 1.0, delta=0.005)
        self.assertAlmostEqual(figures["imbalance_half_step_pct"], 0.6, delta=0.005)
        self.assertAlmostEqual(figures["err_pct"], 0.4, delta=0.005)
        self.assertAlmostEqual(figures["max_step_main_step_ns"], 20.0, delta=1e-3)
        self.assertAlmostEqual(figures["max_step_half_step_ns"], 10.0, delta=1e-3)
        swapped = self.figures(imb_step_run(0.099, 0.100, 20e-9), imb_step_run(0.0994, 0.100, 10e-9))
        self.assertAlmostEqual(swapped["err_pct"], 0.4, delta=0.005)
        flipped = self.figures(imb_step_run(0.100, 0.099, 20e-9), imb_step_run(0.0994, 0.100, 10e-9))
        self.assertAlmostEqual(flipped["err_pct"], 1.6, delta=0.005)

    def test_largest_step_counts_one_long_step(self):
        run = imb_step_run(0.1, 0.1, 10e-9)
        k = len(run["time"]) // 2
        for name in run:
            del run[name][k]          # one 20 ns step in the middle of the segment
        figures = self.figures(run, imb_step_run(0.1, 0.1, 5e-9))
        self.assertAlmostEqual(figures["max_step_main_step_ns"], 20.0, delta=1e-3)

    def test_peaks_above_the_first_point(self):
        # the rest level is the record's first point: a 4 mV and a 40 mV rest give the same figures
        a = self.figures(imb_step_run(0.1, 0.098, 10e-9), imb_step_run(0.1, 0.099, 5e-9))
        b = self.figures(imb_step_run(0.1, 0.098, 10e-9, zero=0.04), imb_step_run(0.1, 0.099, 5e-9, zero=0.04))
        self.assertAlmostEqual(a["err_pct"], b["err_pct"], places=6)
        self.assertAlmostEqual(a["err_pct"], 1.0, delta=0.005)

    def test_runs_at_one_step_fail(self):
        # two runs at the same step agree whatever the step: no figure, not a pass (the pacer's
        # second enable not taking, say), nor does a second run at 0.625 of the first's step; one
        # at half of it counts
        for first, second in ((10e-9, 10e-9), (10e-9, 6.25e-9)):
            code, out = cli("imb_step", write(None, table(imb_step_run(0.1, 0.099, first))
                                              + table(imb_step_run(0.1, 0.099, second))))
            self.assertEqual(code, 1)
            self.assertNotIn("err_pct", out)
            self.assertIn("not at main's step and half of it", out)
        figures = self.figures(imb_step_run(0.1, 0.099, 12.5e-9), imb_step_run(0.1, 0.099, 6.25e-9))
        self.assertAlmostEqual(figures["err_pct"], 0.0, delta=0.005)

    def test_one_transient_fails(self):
        code, out = cli("imb_step", write(imb_step_run(0.1, 0.1, 10e-9)))
        self.assertEqual(code, 1)
        self.assertNotIn("err_pct", out)

    def test_short_second_run_fails(self):
        short = imb_step_run(0.1, 0.1, 5e-9)
        keep = sum(1 for a in short["time"] if a <= 150e-6)
        short = {name: values[:keep] for name, values in short.items()}
        with self.assertRaises(m.MeasureError):
            self.figures(imb_step_run(0.1, 0.1, 10e-9), short)

    def test_garbled_fails(self):
        text = table(imb_step_run(0.1, 0.1, 20e-9)) + "time vin vrec vref\n0 0.6 0.304 0.3\n1e-9 0.6 nan? 0.3\n"
        code, out = cli("imb_step", write(None, text))
        self.assertEqual(code, 1)
        self.assertNotIn("err_pct", out)


def hold_record(vos=0.4e-3, common=0.1e-3, kick=-0.03e-3, kicks=None, settle=-0.02e-3, strobe_kick=0.01e-3,
                droop_per_us=-2e-6, cref_kick=0.9e-3, r24_kick=7e-3, end=671e-6):
    """A balance-decision record on the blk_hold schedule: V_N 0.42 V, the zero state at 0.32 V; the
    comparator reads V_N above V_P when V_N - V_P > common + vos (SWAP = 0) or common - vos (SWAP = 1);
    VOUT sits `settle` off V_N at the end of the bypass, takes `kick` at the hold edge (or kicks[j] at
    trial j, counting both searches), droops, takes `strobe_kick` at the strobe."""
    vn, zero = 0.42, 0.32
    edge = 2e-9       # every step lands 2 ns after its schedule's time, as through a 2 ns edge
    trials = []
    for first, swap in m.HOLD_SEARCHES:
        for k in range(m.HOLD_TRIALS):
            trials.append((first + k * m.HOLD_PERIOD, swap, (k - m.HOLD_TRIALS // 2) * 0.2e-3))
    t = grid(end, 10e-9)
    vrec, vout, out = [], [], []
    state_out = 0.0
    for a in t:
        r, o = zero, zero + (cref_kick if a >= m.HOLD_CREF + edge else 0.0)
        n0, th, p0, ts = m.HOLD_LONG
        if n0 + edge <= a < th + edge:
            r = o = vn
        elif th + edge <= a < ts + 1e-6:
            r, o = vn, vn + kick + droop_per_us * (a - th) * 1e6
        for j, (t0, swap, delta) in enumerate(trials):
            th, tp = t0 + m.HOLD_N_BN, t0 + m.HOLD_N_BN + m.HOLD_N_BH
            ts = tp + m.HOLD_N_BP
            if t0 + edge <= a < ts + 1e-6:
                r = vn if a < tp + edge else vn - delta
                o = vn + settle
                if a >= th + edge:
                    o += (kicks[j] if kicks else kick) + droop_per_us * (a - th) * 1e6
                if a >= ts + edge:
                    o += strobe_kick
                    above = delta > common + (vos if swap == 0 else -vos)
                    state_out = 1.8 * (int(above) ^ swap)
        if m.HOLD_R24[0] <= a < m.HOLD_R24[1] + 1e-6:
            r = vn
            o = vn + (r24_kick if a >= m.HOLD_R24[1] + edge else 0.0)
        vrec.append(r)
        vout.append(o)
        out.append(state_out)
    return {"time": t, "vrec": vrec, "vout": vout, "vref": [0.3] * len(t), "out": out, "supply": [1.8] * len(t)}


class Hold(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.known = m.hold(hold_record())

    def test_known(self):
        f = self.known
        self.assertAlmostEqual(f["vn_v"], 0.42, places=9)
        self.assertAlmostEqual(f["cref_kick_mv"], 0.9, places=6)
        self.assertAlmostEqual(f["cref_after_hold_kick_mv"], 7.0, places=6)
        # the kick is read 0.5 us after its edge: 1 uV of droop with it
        self.assertAlmostEqual(f["hold_kick_mv"], -0.03 - 0.001, places=6)
        self.assertAlmostEqual(f["strobe_kick_mv"], 0.01 - 0.002 * 0.5, delta=1e-4)
        self.assertAlmostEqual(f["vout_settle_mv"], -0.02, places=6)
        self.assertAlmostEqual(f["first_trial_settle_mv"], -0.02, places=6)
        # droop: -2 uV/us over a 14 us trial; the drift from 0.5 us after the hold edge to the strobe
        self.assertAlmostEqual(f["droop_mv"], -0.028, delta=1e-4)
        self.assertAlmostEqual(f["held_drift_mv"], -0.002 * (1 + 3 - 0.5), delta=1e-4)
        self.assertAlmostEqual(f["held_err_mv"], -0.02 - 0.03 - 0.002 * 4, delta=1e-4)
        # hold kick, 4.5 us of droop and the strobe kick, from just before the hold edge
        self.assertAlmostEqual(f["trial_sum_mv"], -0.03 - 0.002 * 4.5 + 0.01, delta=1e-4)
        # thresholds: common + vos = 0.5 mV and common - vos = -0.3 mV, each between two 0.2 mV steps
        self.assertAlmostEqual(f["thr0_mv"], 0.5, places=6)
        self.assertAlmostEqual(f["thr1_mv"], -0.3, places=6)
        self.assertAlmostEqual(f["thr_mean_mv"], 0.1, places=6)
        self.assertEqual(f["wrong_decisions"], 0)
        # wrong both ways up to 0.4 mV (SWAP = 0 at +0.2, +0.4; SWAP = 1 at -0.2): resolved from 0.6 mV
        self.assertAlmostEqual(f["resolve_mv"], 0.6, places=6)

    def test_comparator_offset_cancels(self):
        f = m.hold(hold_record(vos=-0.4e-3, common=-0.1e-3))
        self.assertAlmostEqual(f["thr0_mv"], -0.5, places=6)
        self.assertAlmostEqual(f["thr1_mv"], 0.3, places=6)
        self.assertAlmostEqual(f["thr_mean_mv"], -0.1, places=6)

    def test_worst_kick_both_orders(self):
        for big, small in ((-0.2e-3, 0.15e-3), (0.2e-3, -0.15e-3)):
            kicks = [-0.03e-3] * (2 * m.HOLD_TRIALS)
            kicks[3], kicks[30] = big, small
            f = m.hold(hold_record(kicks=kicks))
            self.assertAlmostEqual(f["hold_kick_mv"], big * 1e3 - 0.001, places=6)
            kicks[3], kicks[30] = small, big
            self.assertAlmostEqual(m.hold(hold_record(kicks=kicks))["hold_kick_mv"], big * 1e3 - 0.001, places=6)
        # the trial sum is read at the middle trial of each search (10 and 31): the worst of the two
        for first, second in ((-0.2e-3, 0.15e-3), (0.15e-3, -0.2e-3)):
            kicks = [-0.03e-3] * (2 * m.HOLD_TRIALS)
            kicks[10], kicks[31] = first, second
            f = m.hold(hold_record(kicks=kicks))
            self.assertAlmostEqual(f["trial_sum_mv"], -0.2 - 0.002 * 4.5 + 0.01, delta=1e-4)

    def test_threshold_and_resolution(self):
        deltas = [k * 0.2e-3 for k in range(-5, 6)]
        threshold, wrong = m.decision_threshold(deltas, [int(x > 0.3e-3) for x in deltas])
        self.assertAlmostEqual(threshold, 0.3e-3, places=12)
        self.assertEqual(wrong, 0)
        # one decision out of order: counted, the threshold stays
        decided = [int(x > 0.3e-3) for x in deltas]
        decided[2] = 1
        threshold, wrong = m.decision_threshold(list(reversed(deltas)), list(reversed(decided)))
        self.assertAlmostEqual(threshold, 0.3e-3, places=12)
        self.assertEqual(wrong, 1)
        # wrong at +0.2 mV only: resolved from 0.4 mV
        self.assertAlmostEqual(m.resolution(deltas, [int(x > 0.3e-3) for x in deltas]), 0.4e-3, places=12)
        self.assertAlmostEqual(m.resolution(deltas, [int(x > -0.1e-3) for x in deltas]), 0.2e-3, places=12)
        with self.assertRaises(m.MeasureError):
            m.decision_threshold(deltas, [1] * len(deltas))
        with self.assertRaises(m.MeasureError):
            m.resolution(deltas, [int(x < 0) for x in deltas])

    def test_missing_short_and_garbled_fail(self):
        record = hold_record(end=600e-6)
        with self.assertRaises(m.MeasureError):
            m.hold(record)
        record = hold_record()
        del record["out"]
        with self.assertRaises(m.MeasureError):
            m.hold(record)
        record = hold_record()
        record["out"] = [0.9] * len(record["time"])
        with self.assertRaises(m.MeasureError):
            m.hold(record)
        code, out = cli("hold", write(None, text="time vrec vout vref out supply\n0 0.3 0.3 0.3 x 1.8\n"))
        self.assertEqual(code, 1)
        self.assertNotIn("thr0_mv", out)


def balance_record(step=0.4, offset=1.0, mean=1.0, i_test=2e-6, asym=0.0, swap_at=None, m_shift=0.0):
    """A synthetic balance.dat: G+ - G- = offset + (B - 32) step (%), both gains about `mean`; the
    test reads the same gains with test currents I_P = i_test (1 + asym/200), I_N = i_test (1 - asym/200);
    M sits m_shift above the pins' midpoint; swap_at = k exchanges codes k and k + 1's gains."""
    c = {name: [] for name in ("code",) + m.BALANCE_VECTORS}
    for k in range(64):
        diff = (offset + (k - 32) * step) / 100
        c["code"].append(k)
        c["gpos"].append(mean + diff / 2)
        c["gneg"].append(mean - diff / 2)
        c["zp_rest"].append(10e-9 + 1e-10 * k)
        c["zn_rest"].append(-10e-9)
    if swap_at is not None:
        for name in ("gpos", "gneg"):
            c[name][swap_at], c[name][swap_at + 1] = c[name][swap_at + 1], c[name][swap_at]
    for k in range(64):
        i_n, i_p = i_test * (1 - asym / 200), i_test * (1 + asym / 200)
        c["it_0"].append(1e-9)
        c["it_n"].append(1e-9 - i_n)
        c["it_p"].append(1e-9 + i_p)
        c["zp_0"].append(5e-9)
        c["zn_0"].append(-5e-9)
        c["zp_n"].append(5e-9 - c["gneg"][k] * i_n)
        c["zn_n"].append(-5e-9)
        c["zp_p"].append(5e-9)
        c["zn_p"].append(-5e-9 - c["gpos"][k] * i_p)
        # the simulator's drain current is a size; Rt's voltage gives its direction
        c["it_n"][k] = abs(c["it_n"][k])
        for s, v_far in (("0", 0.45 + m_shift), ("n", 0.6), ("p", 0.3)):
            c["vrtx_" + s].append(0.45 + m_shift + 1e-4)
            c["vrtf_" + s].append(v_far)
        for s in ("0", "n", "p"):
            c["vm_" + s].append(0.45 + m_shift)
            c["vx_" + s].append(0.45 + m_shift + 1e-4)
            c["vcm_" + s].append(0.6)
            c["vref_" + s].append(0.3)
    return c


class Balance(unittest.TestCase):
    def test_known(self):
        f = m.balance_figures(balance_record())
        self.assertAlmostEqual(f["gdiff_32_pct"], 1.0, places=9)
        self.assertAlmostEqual(f["step_min_pct"], 0.4, places=9)
        self.assertAlmostEqual(f["step_max_pct"], 0.4, places=9)
        self.assertAlmostEqual(f["side_step_max_pct"], 0.2, places=9)
        self.assertEqual(f["nonmono_steps"], 0)
        self.assertAlmostEqual(f["range_down_pct"], 12.8, places=9)
        self.assertAlmostEqual(f["range_up_pct"], 12.4, places=9)
        self.assertAlmostEqual(f["side_range_pct"], 6.2, places=9)
        self.assertAlmostEqual(f["gavg_span_pct"], 0.0, places=9)
        self.assertAlmostEqual(f["d32_na"], 1e9 * (10e-9 + 32e-10 + 10e-9) / 2, places=6)
        self.assertAlmostEqual(f["d_span_na"], 3.2 / 2, places=6)   # 0.1 nA a code on ZP, halved, over 32 codes
        # the test reads G+ - G- itself: the search picks B = 32 - 1.0/0.4 -> 29.5: 29 and 30 tie, the lower wins
        self.assertAlmostEqual(f["reading_32_pct"], 100 * (1.005 - 0.995) / 1.0, places=6)
        self.assertEqual(f["pick_code"], 29)
        self.assertAlmostEqual(f["resid_pct"], -0.2, places=9)
        self.assertAlmostEqual(f["asym_pct"], 0.0, places=9)
        self.assertAlmostEqual(f["gpos_t_32"], 1.005, places=9)
        self.assertAlmostEqual(f["gneg_t_32"], 0.995, places=9)

    def test_sign_of_offset_moves_the_pick_the_right_way(self):
        up = m.balance_figures(balance_record(offset=-2.0))
        down = m.balance_figures(balance_record(offset=+2.0))
        self.assertEqual(up["pick_code"], 37)      # G- > G+: B rises
        self.assertEqual(down["pick_code"], 27)
        self.assertAlmostEqual(up["resid_pct"], 0.0, places=9)

    def test_asymmetry_and_its_divider_term(self):
        # M 0.15 mV above the midpoint: 2 x 0.15 mV over 0.15 V = 0.2 %
        f = m.balance_figures(balance_record(asym=0.2, m_shift=0.15e-3))
        self.assertAlmostEqual(f["asym_pct"], 0.2, places=6)
        self.assertAlmostEqual(f["div_pct"], 0.2, places=6)
        self.assertAlmostEqual(f["rest_pct"], 0.0, places=6)
        neg = m.balance_figures(balance_record(asym=-0.3, m_shift=-0.15e-3))
        self.assertAlmostEqual(neg["div_pct"], -0.2, places=6)
        self.assertAlmostEqual(neg["asym_max_pct"], -0.3, places=6)
        self.assertAlmostEqual(neg["asym_abs_max_pct"], 0.3, places=6)
        # the test's reading carries the asymmetry: the pick moves by it
        self.assertAlmostEqual(f["test_err_32_pct"], 0.2, delta=1e-3)

    def test_asymmetry_worst_both_orders(self):
        c = balance_record()
        c["it_p"][5] = c["it_0"][5] + 2e-6 * 1.01     # +1 % at code 5
        c["it_n"][40] = c["it_0"][40] - 2e-6 * 1.02   # -2 % at code 40
        self.assertAlmostEqual(m.balance_figures(c)["asym_max_pct"], -2.0, delta=0.02)
        c["it_n"][40] = c["it_0"][40] - 2e-6
        self.assertAlmostEqual(m.balance_figures(c)["asym_max_pct"], 1.0, delta=0.02)

    def test_nonmonotonic_step_counted(self):
        f = m.balance_figures(balance_record(swap_at=31))
        self.assertEqual(f["nonmono_steps"], 1)
        self.assertAlmostEqual(f["step_min_pct"], -0.4, places=9)
        self.assertAlmostEqual(f["step_max_pct"], 0.8, places=9)

    def test_wrong_test_current_sign_fails(self):
        c = balance_record()
        c["vrtf_n"][3] = 0.3     # state N's far end below X: current out of X, as in state P
        with self.assertRaises(m.MeasureError):
            m.balance_figures(c)

    def test_file_round_trip_and_bad_files(self):
        c = balance_record()
        code, out = cli("balance", write(c))
        self.assertEqual(code, 0, out)
        self.assertIn("pick_code = 29", out)
        short = {name: values[:63] for name, values in c.items()}
        code, out = cli("balance", write(short))
        self.assertEqual(code, 1)
        self.assertNotIn("pick_code", out)
        shuffled = {name: list(values) for name, values in c.items()}
        shuffled["code"][3], shuffled["code"][4] = 4, 3
        self.assertEqual(cli("balance", write(shuffled))[0], 1)
        missing = {name: values for name, values in c.items() if name != "it_p"}
        self.assertEqual(cli("balance", write(missing))[0], 1)
        with open(write(c)) as handle:
            text = handle.read().replace("\n1.000000000000e+00 ", "\n1.000000000000e+00 x", 1)
        code, out = cli("balance", write(None, text=text))
        self.assertEqual(code, 1)
        self.assertEqual(cli("balance", "/nonexistent/balance.dat")[0], 1)


if __name__ == "__main__":
    unittest.main()
