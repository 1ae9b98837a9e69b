import subprocess
import sys

import numpy as np
import pytest

from eskar.metrics import ramp, read_codes, sine

SAMPLES = 4096
CYCLES = 2003
AMPLITUDE = 512 * 10 ** (-0.5 / 20)


def quantize(signal):
    return np.clip(np.floor(signal + 512), 0, 1023).astype(np.int64)


def sine_record(cycles=CYCLES, noise_lsb=0.0, harmonics=(), samples=SAMPLES, seed=11):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    signal = AMPLITUDE * np.sin(phase + 0.3)
    for order, level_dbc in harmonics:
        signal += AMPLITUDE * 10 ** (level_dbc / 20) * np.sin(order * phase)
    signal += np.random.default_rng(seed).normal(0.0, noise_lsb, samples)
    return quantize(signal)


def swap_bits(codes, first, second):
    differ = ((codes >> first) ^ (codes >> second)) & 1
    return codes ^ (differ << first) ^ (differ << second)


def flat_hits(per_code=20, ends=100):
    hits = np.full(1024, per_code)
    hits[0] = hits[-1] = ends
    return hits


def ramp_codes(hits):
    return np.repeat(np.arange(1024), hits)


# sine


@pytest.mark.parametrize("noise_lsb", [0.0, 0.5, 2.0])
def test_sndr_of_a_quantized_sine_with_noise(noise_lsb):
    signal_power = AMPLITUDE**2 / 2
    expected = 10 * np.log10(signal_power / (1 / 12 + noise_lsb**2))
    result = sine(sine_record(noise_lsb=noise_lsb))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert result["enob"] == pytest.approx((expected - 1.76) / 6.02, abs=0.04)


def test_signal_sits_at_its_bin_and_level():
    result = sine(sine_record(noise_lsb=0.5))
    assert result["signal_bin"] == CYCLES
    assert len(result["frequency"]) == len(result["spectrum_dbfs"]) == SAMPLES // 2 + 1
    assert result["frequency"][CYCLES] == CYCLES
    assert result["signal_dbfs"] == pytest.approx(-0.5, abs=0.02)
    assert result["spectrum_dbfs"][CYCLES] == pytest.approx(-0.5, abs=0.02)


@pytest.mark.parametrize("second, third", [(-50, -58), (-58, -50)])
def test_sfdr_is_the_larger_harmonic(second, third):
    result = sine(sine_record(harmonics=((2, second), (3, third))))
    assert result["sfdr_db"] == pytest.approx(50, abs=0.2)

    # 2 x 2003 folds to bin 90, 3 x 2003 to bin 1913
    assert result["spectrum_dbfs"][90] == pytest.approx(second - 0.5, abs=0.2)
    assert result["spectrum_dbfs"][1913] == pytest.approx(third - 0.5, abs=0.2)


def test_swapped_code_bits_miss_56_db():
    good = sine_record(noise_lsb=0.3)
    assert sine(good)["sndr_db"] > 56
    assert sine(swap_bits(good, 3, 4))["sndr_db"] < 56


@pytest.mark.parametrize("cycles", [2003.5, 2003.1, 2003.01, 2003.001, 2002])
def test_incoherent_sine_fails(cycles):
    with pytest.raises(ValueError, match="not coherent"):
        sine(sine_record(cycles=cycles, noise_lsb=0.3))


@pytest.mark.parametrize(
    "codes",
    [
        [],
        sine_record()[:-1],
        sine_record()[:3000],
        sine_record(cycles=61, samples=128),
        np.full(SAMPLES, 512),
        np.append(sine_record()[:-1], 1024),
        np.append(sine_record()[:-1], -1),
        np.append(sine_record()[:-1], 511.5),
        np.append(sine_record()[:-1], np.nan),
        ["512"] * SAMPLES,
    ],
    ids=["empty", "one short", "truncated", "too short", "no signal", "above", "below", "fraction", "nan", "text"],
)
def test_bad_sine_records_fail(codes):
    with pytest.raises(ValueError):
        sine(codes)


@pytest.mark.parametrize("samples, cycles", [(4095, 2003), (3000, 1001), (128, 61)])
def test_coherent_record_of_wrong_length_fails(samples, cycles):
    with pytest.raises(ValueError, match="power of two"):
        sine(sine_record(cycles=cycles, samples=samples))


# ramp


@pytest.mark.parametrize("first, second", [(0.5, -0.3), (-0.3, 0.5), (-0.5, 0.3), (0.3, -0.5)])
def test_worst_dnl_in_both_orders(first, second):
    dnl = np.zeros(1024)
    dnl[300], dnl[700] = first, second
    dnl[900] = -(first + second)
    hits = flat_hits() + np.round(20 * dnl).astype(int)
    expected = first if abs(first) > abs(second) else second
    result = ramp(ramp_codes(hits))
    assert result["dnl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["dnl_code"] == (300 if expected == first else 700)
    assert result["dnl"][299] == pytest.approx(first, abs=1e-9)
    assert result["dnl"][699] == pytest.approx(second, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.4, -0.2), (-0.2, 0.4), (-0.4, 0.2), (0.2, -0.4)])
def test_worst_inl_in_both_orders(first, second):
    # INL holds first over codes 200 to 399 and second over 400 to 599
    dnl = np.zeros(1024)
    dnl[200], dnl[400], dnl[600] = first, second - first, -second
    hits = flat_hits() + np.round(20 * dnl).astype(int)
    expected = first if abs(first) > abs(second) else second
    result = ramp(ramp_codes(hits))
    assert result["inl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["inl"][199] == pytest.approx(first, abs=1e-9)
    assert result["inl"][399] == pytest.approx(second, abs=1e-9)
    assert result["inl"][198] == pytest.approx(0, abs=1e-9)
    assert result["inl"][-1] == pytest.approx(0, abs=1e-9)


def test_missing_code_is_minus_one():
    hits = flat_hits()
    hits[500], hits[501], hits[502] = 0, 30, 30
    result = ramp(ramp_codes(hits))
    assert result["dnl_lsb"] == pytest.approx(-1, abs=1e-9)
    assert result["dnl_code"] == 500
    assert result["inl_lsb"] == pytest.approx(-1, abs=1e-9)
    assert len(result["dnl"]) == len(result["inl"]) == 1022
    assert result["hits"][500] == 0


def test_ideal_quantizer_ramp_is_linear():
    steps = np.linspace(-530, 530, 1060 * 16, endpoint=False)
    result = ramp(quantize(steps))
    assert result["mean_hits"] == pytest.approx(16)
    assert abs(result["dnl_lsb"]) < 0.07
    assert abs(result["inl_lsb"]) < 0.07


@pytest.mark.parametrize("end", [0, 1023])
def test_ramp_that_misses_an_end_fails(end):
    hits = flat_hits()
    hits[end] = 0
    with pytest.raises(ValueError, match="overdrive"):
        ramp(ramp_codes(hits))


@pytest.mark.parametrize(
    "codes",
    [[], ramp_codes(flat_hits(per_code=5)), np.append(ramp_codes(flat_hits()), 1024), ["seven"] * 30000],
    ids=["empty", "sparse", "above", "text"],
)
def test_bad_ramp_records_fail(codes):
    with pytest.raises(ValueError):
        ramp(codes)


# files and command


def write_codes(path, codes):
    path.write_text("".join(f"{int(code)}\n" for code in codes))
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "eskar.metrics", *map(str, arguments)], capture_output=True, text=True)


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_read_codes_skips_blank_and_comment_lines(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("# ramp\n0\n\n512\n1023.0\n")
    assert read_codes(record).tolist() == [0, 512, 1023]


@pytest.mark.parametrize(
    "content", ["", "\n# none\n", "512\nseven\n", "512\n1024\n", "512\n-3\n", "512\n511.5\n", "512 513\n", "nan\n"]
)
def test_read_codes_refuses_bad_files(tmp_path, content):
    record = tmp_path / "codes.txt"
    record.write_text(content)
    with pytest.raises(ValueError):
        read_codes(record)


def test_cli_sine(tmp_path):
    codes = sine_record(noise_lsb=0.5)
    result = run_cli("sine", write_codes(tmp_path / "sine.txt", codes))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["sndr_db", "enob", "sfdr_db"]
    expected = sine(codes)
    for name, value in printed.items():
        assert value == pytest.approx(expected[name], abs=1e-4)


def test_cli_ramp(tmp_path):
    hits = flat_hits()
    hits[300], hits[700], hits[900] = 14, 30, 16
    result = run_cli("ramp", write_codes(tmp_path / "ramp.txt", ramp_codes(hits)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"dnl_lsb": 0.5, "inl_lsb": -0.3}


@pytest.mark.parametrize(
    "mode, codes",
    [
        ("sine", []),
        ("sine", sine_record()[:4000]),
        ("sine", sine_record(cycles=2003.1)),
        ("sine", np.append(sine_record()[:-1], 1024)),
        ("ramp", []),
        ("ramp", ramp_codes(flat_hits())[:-200]),
    ],
    ids=["sine empty", "sine truncated", "sine incoherent", "sine above", "ramp empty", "ramp truncated"],
)
def test_cli_fails_on_bad_records(tmp_path, mode, codes):
    result = run_cli(mode, write_codes(tmp_path / "codes.txt", codes))
    assert result.returncode != 0
    assert result.stderr.startswith("metrics: ")
    assert result.stderr.count("\n") == 1
    assert result.stdout == ""


@pytest.mark.parametrize("mode", ["sine", "ramp"])
def test_cli_fails_on_text_in_the_record(tmp_path, mode):
    lines = [str(code) for code in sine_record()]
    lines[100] = "seven"
    record = tmp_path / "codes.txt"
    record.write_text("\n".join(lines) + "\n")
    result = run_cli(mode, record)
    assert result.returncode != 0
    assert ":101: not a number" in result.stderr


def test_cli_fails_on_bad_arguments_or_missing_file(tmp_path):
    record = write_codes(tmp_path / "sine.txt", sine_record())
    for arguments in [(record,), ("spectrum", record), ("sine", record, record), ("sine", tmp_path / "absent.txt")]:
        result = run_cli(*arguments)
        assert result.returncode != 0
        assert result.stderr.count("\n") == 1
