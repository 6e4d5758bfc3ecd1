# ---------------------------------------------------------------------------
# test_model.py  Tests of the real-number modulator model in Icarus
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bitstream import dc_error_pct, weighted_mean  # noqa: E402
from measure.spectrum import bitstream_sndr_db  # noqa: E402
from model.run import IDEAL, SOURCES, ModelError, run_model, write_params  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CASES       = ROOT / "tests" / "cases"
FULL_SCALE  = 0.9
AMPLITUDE   = 0.45            # -6 dBFS
OSR         = 64
BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15
SIGNAL_BINS = range(29, 40)
BAND_BINS   = 512


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def params(folder, name, curve=(), **values):
    return write_params(folder / f"{name}.params", dict(IDEAL, **values), curve)


def read_cases(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = line.split()
            values[name] = float(value)
    return values


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

def test_reset_and_decision_zero(tmp_path):
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(SOURCES[0]),
                    str(CASES / "reset_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    summary = [line for line in run.stdout.splitlines() if "checks," in line]
    assert run.returncode == 0, run.stdout + run.stderr
    assert summary, run.stdout
    checks, failures = (int(word) for word in summary[0].split() if word.isdigit())
    assert failures == 0, run.stdout
    assert checks >= 50


# ---------------------------------------------------------------------------
# Params files that must stop the run
# ---------------------------------------------------------------------------

CURVE = [(-4e-3, -0.4), (-2e-3, -0.2), (0.0, 0.0), (2e-3, 0.2), (4e-3, 0.4)]

GARBLED = {
    "unknown key":      ("cs1 2e-12\nci1 8e-12\nvoltage 3\n", "unknown key voltage"),
    "garbled number":   ("cs1 2e-12\nci1 8.0e-12x\n", "is not a number"),
    "missing value":    ("cs1\n", "expected a name and one value"),
    "twice":            ("cs1 2e-12\ncs1 2e-12\n", "given twice"),
    "missing cap":      ("cs1 2e-12\nci1 8e-12\n", "is missing"),
    "fractional seed":  ("seed 1.5\n", "not an integer"),
    "short curve line": ("curve 0.1\n", "curve needs"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_params_fail(folder, name):
    text, message = GARBLED[name]
    path = folder / "garbled.params"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        run_model(folder, path, settle=0, bits=8)


def test_missing_params_file_fails(folder):
    with pytest.raises(ModelError, match="cannot be opened"):
        run_model(folder, folder / "nowhere.params", settle=0, bits=8)


@pytest.mark.parametrize("curve, message", [
    ([(x, y) for x, y in CURVE[:2] + [(0.0, -0.3)] + CURVE[3:]], "not monotonic"),
    (CURVE[:4], "at least 5"),
    (CURVE[::-1], "must rise"),
])
def test_bad_curve_fails(folder, curve, message):
    with pytest.raises(ModelError, match=message):
        run_model(folder, params(folder, "curve", curve), settle=0, bits=8)


def test_params_are_printed(folder):
    path = params(folder, "printed", ota2_gain=250.0, seed=7)
    run_model(folder, path, settle=0, bits=8, name="printed")
    log = (folder / "printed.log").read_text()
    assert "model ota2_gain    250" in log
    assert "model seed         7" in log
    assert "model g            0.0032" in log


# ---------------------------------------------------------------------------
# DC transfer and leak
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vin", [-0.45, 0.0, 0.45])
def test_dc_transfer_ideal(folder, vin, record_property):
    bits = run_model(folder, dc=vin, settle=0, bits=144)
    error = dc_error_pct(weighted_mean(bits), vin)
    record_property("error_pct", error)
    assert error <= 0.1


def test_ideal_file_matches_no_file(folder):
    plain = run_model(folder, amplitude=AMPLITUDE, bits=4096)
    from_file = run_model(folder, params(folder, "ideal"), amplitude=AMPLITUDE, bits=4096)
    assert np.array_equal(plain, from_file)


def test_ota2_gain_leaks(folder):
    ideal = run_model(folder, params(folder, "ideal"), amplitude=AMPLITUDE, bits=4096)
    leaky = run_model(folder, params(folder, "leaky", ota2_gain=100.0),
                      amplitude=AMPLITUDE, bits=4096)
    assert np.count_nonzero(ideal != leaky) > 100


# ---------------------------------------------------------------------------
# Scaled second state
# ---------------------------------------------------------------------------

# a2 = 1/2, b2 = 8 (1 - a2 g), g = 0.0016: the loop before x2 was halved
UNSCALED = {"cs2": 0.25e-12, "cg": 12.8e-15, "c2": 199.84e-15}


@pytest.mark.parametrize("dc, amplitude", [(0.0, AMPLITUDE), (-0.7371, 0.0), (0.4142, 0.0)])
def test_scaled_loop_gives_the_same_bits(folder, dc, amplitude):
    scaled = run_model(folder, params(folder, "scaled"), dc=dc, amplitude=amplitude, bits=4096)
    unscaled = run_model(folder, params(folder, "unscaled", **UNSCALED), dc=dc,
                         amplitude=amplitude, bits=4096)
    assert np.array_equal(scaled, unscaled)


def test_scaled_coefficients_are_printed(folder):
    run_model(folder, params(folder, "coefficients"), settle=0, bits=8, name="coefficients")
    log = (folder / "coefficients.log").read_text()
    assert "model a2           0.25" in log
    assert "model b2           15.9872" in log


# ---------------------------------------------------------------------------
# ota2 curve
# ---------------------------------------------------------------------------

def linear_curve2(gain, offset=0.0):
    return [(offset + x2 / gain, x2) for x2 in (-0.6, -0.3, 0.0, 0.3, 0.6)]


def test_linear_curve2_is_a_constant_gain(folder):
    # the curve's own offset is removed, so 1 mV of it changes nothing
    gain = write_params(folder / "gain2.params", dict(IDEAL, ota2_gain=60.0))
    curve = write_params(folder / "curve2.params", IDEAL, curve2=linear_curve2(60.0, 1e-3))
    by_gain = run_model(folder, gain, amplitude=AMPLITUDE, bits=4096)
    by_curve = run_model(folder, curve, amplitude=AMPLITUDE, bits=4096)
    assert np.count_nonzero(by_gain != by_curve) <= 2


def test_curve2_leaks_more_than_an_ideal_ota2(folder):
    ideal = run_model(folder, params(folder, "ideal2"), dc=-0.7371, bits=4096)
    low = write_params(folder / "low2.params", IDEAL, curve2=linear_curve2(20.0))
    leaky = run_model(folder, low, dc=-0.7371, bits=4096)
    assert np.count_nonzero(ideal != leaky) > 100


@pytest.mark.parametrize("curve2, extra, message", [
    (linear_curve2(60.0)[:4], {}, "curve2 has 4 points"),
    (linear_curve2(60.0)[::-1], {}, "curve2 inputs must rise"),
    ([(x, -y) for x, y in linear_curve2(60.0)], {}, "curve2 is not monotonic"),
    (linear_curve2(60.0), {"ota2_gain": 60.0}, "not both"),
])
def test_bad_curve2_fails(folder, curve2, extra, message):
    path = write_params(folder / "bad2.params", dict(IDEAL, **extra), curve2=curve2)
    with pytest.raises(ModelError, match=message):
        run_model(folder, path, settle=0, bits=8)


def test_short_curve2_line_fails(folder):
    path = folder / "short2.params"
    path.write_text("curve2 0.1\n")
    with pytest.raises(ModelError, match="curve2 needs"):
        run_model(folder, path, settle=0, bits=8)


# ---------------------------------------------------------------------------
# Finding 1: resonator coefficient swept by 25 % either way
# ---------------------------------------------------------------------------

def test_resonator_sweep(folder, record_property):
    least = {}
    for g in (0.0024, 0.0032, 0.0040):
        path = params(folder, f"g{g}", cg=g * IDEAL["ci1"])
        least[g] = min(bitstream_sndr_db(run_model(folder, path, amplitude=AMPLITUDE,
                                                   signal_bin=signal_bin),
                                         signal_bin=signal_bin)
                       for signal_bin in SIGNAL_BINS)
        record_property(f"least_sqnr_db_g{g}", round(least[g], 2))
        print(f"g {g}: least SQNR over bins 29 to 39 {least[g]:.2f} dB")
    assert min(least.values()) > 70.0
    assert least[0.0032] == pytest.approx(73.0, abs=1.0)


# ---------------------------------------------------------------------------
# Finding 8: noise at 125 C against kT/C and the sampled OTA term
# ---------------------------------------------------------------------------

def hand_inband_v2(noise_other=0.0):
    recorded = read_cases(CASES / "ota1_noise_ss_hot.txt")
    kelvin = 125.0 + KELVIN
    ktc = 4 * BOLTZMANN * kelvin / (IDEAL["cs1"] * OSR)
    ota = recorded["noise_white"] * (math.pi / 2) * recorded["unity1"] / OSR
    return ktc + ota + noise_other ** 2, recorded


def test_drawn_noise_at_125c(folder, record_property):
    hand, recorded = hand_inband_v2()
    path = params(folder, "hot", noise=1, temp=125.0, seed=11, **recorded)
    noise_path = folder / "hot_noise.txt"
    run_model(folder, path, amplitude=AMPLITUDE, extra=(f"+noise_out={noise_path}",))
    drawn = np.loadtxt(noise_path)
    inband = np.mean(drawn ** 2) / OSR
    record_property("inband_uv", 1e6 * math.sqrt(inband))

    # white: the band holds its 1/OSR share of the power
    power = np.abs(np.fft.rfft(drawn)) ** 2
    share = np.sum(power[1:BAND_BINS + 1]) / np.sum(power[1:])
    assert share * OSR == pytest.approx(1.0, abs=0.2)
    assert 10 * np.log10(inband / hand) == pytest.approx(0.0, abs=0.5)


def noise_power(bits, signal_bin=33):
    # in-band noise in V^2 from the SNDR of a -6 dBFS sine
    sndr = bitstream_sndr_db(bits, signal_bin)
    signal = (AMPLITUDE / FULL_SCALE) ** 2 / 2
    return signal / 10 ** (sndr / 10) * FULL_SCALE ** 2 * BAND_BINS / (BAND_BINS - 3 - 9)


def test_loop_carries_noise(folder, record_property):
    # At the recorded figures the thermal terms sit about 12 dB under the
    # quantization noise in the band, so 150 uV of other noise is added to
    # lift the sum above it, and the noiseless loop's share is removed.
    hand, recorded = hand_inband_v2(noise_other=150e-6)
    path = params(folder, "hot_other", noise=1, temp=125.0, seed=5,
                  noise_other=150e-6, **recorded)
    noisy = noise_power(run_model(folder, path, amplitude=AMPLITUDE))
    clean = noise_power(run_model(folder, amplitude=AMPLITUDE))
    record_property("loop_inband_uv", 1e6 * math.sqrt(noisy - clean))
    assert 10 * np.log10((noisy - clean) / hand) == pytest.approx(0.0, abs=1.5)


# ---------------------------------------------------------------------------
# Finding 10: DC dead band and the pedestal
# ---------------------------------------------------------------------------

LONG_COUNT = 8192
PEDESTAL   = 1e-3
SMALL_DC   = (0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3)


def test_dead_band_without_pedestal(folder, record_property):
    readings = [FULL_SCALE * weighted_mean(run_model(folder, dc=vin, settle=0, bits=144))
                for vin in SMALL_DC]
    record_property("readings_mv", [round(1e3 * value, 4) for value in readings])
    assert any(value == 0.0 for value in readings)
    assert max(abs(value - vin) for value, vin in zip(readings, SMALL_DC)) > 0.1e-3


@pytest.mark.parametrize("vin", SMALL_DC)
def test_pedestal_recovers_input(folder, vin, record_property):
    bits = run_model(folder, dc=vin + PEDESTAL, settle=0, bits=16 + LONG_COUNT)
    recovered = FULL_SCALE * weighted_mean(bits, count=LONG_COUNT) - PEDESTAL
    record_property("recovered_mv", 1e3 * recovered)
    assert recovered == pytest.approx(vin, abs=0.1e-3)


# ---------------------------------------------------------------------------
# Settling of the first integrator
# ---------------------------------------------------------------------------

# At u = -0.3 V the first decision is low, so the first transfer takes x1
# from zero to a1 (u + 0.9) = 0.15 V in the ideal loop.
SETTLE_INPUT = -0.3
STEP         = 0.15
WINDOW       = 235e-9


def first_transfer(folder, name, **values):
    path = params(folder, name, window=WINDOW, **values)
    image = folder / "settle_tb.vvp"
    if not image.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(SOURCES[0]),
                        str(CASES / "settle_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+model_params={path}",
                          f"+vin={SETTLE_INPUT}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = [line for line in run.stdout.splitlines() if line.startswith("settle_tb x1")]
    assert len(lines) == 1, run.stdout
    return float(lines[0].split()[-1])


def test_ideal_transfer_takes_the_whole_step(folder):
    assert first_transfer(folder, "settle_ideal") == pytest.approx(STEP, abs=1e-15)


# 0.15 V against slew1 tau1 = 20 mV: slewing lasts (150 - 20) mV / (1 mV/ns)
# = 130 ns, and the last 105 ns leave 20 mV exp(-105/20) = 104.95 uV.
def test_slewing_leaves_a_known_error(folder):
    x1 = first_transfer(folder, "settle_slewing", tau1=20e-9, slew1=1e6)
    assert STEP - x1 == pytest.approx(0.02 * math.exp(-105 / 20), rel=1e-9)
    assert STEP - x1 == pytest.approx(104.95e-6, rel=1e-4)


# 0.15 V within slew1 tau1 = 0.4 V settles linearly: 0.15 V exp(-235/40)
# = 421.3 uV.
def test_linear_settling_leaves_a_known_error(folder):
    x1 = first_transfer(folder, "settle_linear", tau1=40e-9, slew1=1e7)
    assert STEP - x1 == pytest.approx(0.15 * math.exp(-235 / 40), rel=1e-9)
    assert STEP - x1 == pytest.approx(421.3e-6, rel=1e-4)
