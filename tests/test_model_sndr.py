# ==============================================================================
# test_model_sndr.py   SNDR of known spectra and bitstream files
# ==============================================================================

import math

import numpy as np
import pytest

from measure.bitstream import DataError
from model.loop import LoopParameters, simulate
from measure.sndr import LOBE, PHASES, TONE_BIN, band_powers, power_spectrum, read_bitstream, sndr_db
from model.tones import tone

POINTS = 2 ** 16
BAND = 256
TONE = 127
TIME = np.arange(POINTS)


def sine(amplitude, bin_number, phase=0.3):
    return amplitude * np.sin(2 * math.pi * bin_number * TIME / POINTS + phase)


# ------------------------------------------------------------------------------
# Known spectra
# ------------------------------------------------------------------------------

# Equal tones spaced wider than the window's lobe and clear of the bins around
# the signal, so their windowed powers add exactly.
COMB = [8, 21, 34, 47, 60, 73, 86, 99, 150, 163, 176, 189, 202, 215, 228, 241]


def comb(amplitude, seed=3):
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, len(COMB))
    return sum(sine(amplitude, k, phase) for k, phase in zip(COMB, phases))


def test_tone_and_comb_give_exact_sndr():
    signal = sine(0.5, TONE) + comb(1e-5)
    expected = 10 * math.log10(0.5 ** 2 / (len(COMB) * 1e-5 ** 2))
    assert sndr_db(signal, TONE, BAND) == pytest.approx(expected, abs=0.01)


def test_tone_power_is_half_the_square_of_its_amplitude():
    tone_power, _ = band_powers(sine(0.5, TONE) + comb(1e-5), TONE, BAND)
    assert tone_power == pytest.approx(0.125, rel=1e-6)


def test_white_noise_gives_known_sndr():
    # 2^16 points of white noise scatter by 12% in band with this window, so
    # sixteen records are pooled
    sigma = 0.02
    generator = np.random.default_rng(11)
    tone_total = noise_total = 0.0
    for _ in range(16):
        tone_power, noise = band_powers(sine(0.5, TONE) + sigma * generator.standard_normal(POINTS), TONE, BAND)
        tone_total += tone_power
        noise_total += noise
    expected = 10 * math.log10(0.125 / (sigma ** 2 * 2 * BAND / POINTS))
    assert 10 * math.log10(tone_total / noise_total) == pytest.approx(expected, abs=0.4)


def test_half_amplitude_tone_misses_the_known_sndr():
    expected = 10 * math.log10(0.5 ** 2 / (len(COMB) * 1e-5 ** 2))
    assert sndr_db(sine(0.25, TONE) + comb(1e-5), TONE, BAND) == pytest.approx(expected - 6.02, abs=0.01)


def test_tone_at_twice_or_half_the_bin_is_noise():
    expected = 10 * math.log10(0.5 ** 2 / (len(COMB) * 1e-5 ** 2))
    for wrong in (2 * TONE, TONE // 2):
        assert sndr_db(sine(0.5, wrong) + comb(1e-5), TONE, BAND) < expected - 100


def test_second_harmonic_counts_as_noise():
    clean = sine(0.5, TONE) + comb(1e-5)
    harmonic = clean + sine(1e-4, 2 * TONE)
    assert sndr_db(harmonic, TONE, BAND) < sndr_db(clean, TONE, BAND) - 5


def test_dc_offset_is_not_noise():
    signal = sine(0.5, TONE) + comb(1e-5)
    assert sndr_db(signal + 0.1, TONE, BAND) == pytest.approx(sndr_db(signal, TONE, BAND), abs=0.01)


def test_spectrum_sums_to_the_variance():
    signal = np.random.default_rng(5).standard_normal(POINTS)
    assert power_spectrum(signal).sum() == pytest.approx(signal.var(), rel=0.02)


def test_tone_too_close_to_dc_or_the_band_edge_fails():
    signal = sine(0.5, TONE)
    for bin_number in (2 * LOBE, BAND - 2 * LOBE + 1):
        with pytest.raises(DataError):
            band_powers(signal, bin_number, BAND)


# ------------------------------------------------------------------------------
# Shaped noise, the lobe and the band edge
# ------------------------------------------------------------------------------

# A coherent tone leaves 1/ENBW of its power in its own bin and the rest evenly
# on its two sides. The 7-term Blackman-Harris window has an ENBW of 2.63191 bins.
OWN_SHARE = 1 / 2.63191
SIDE_SHARE = (1 - OWN_SHARE) / 2


def db(ratio):
    return 10 * math.log10(ratio)


def comb_power(amplitude):
    return len(COMB) * amplitude ** 2 / 2


def shaped_noise(power, first_bin, spacing=13, seed=7):
    """Coherent tones rising as a second-order noise transfer function, and the first tone's power.

    The tones run from first_bin to Nyquist, spaced clear of each other's
    lobes, and hold the given power in all.
    """
    # shape of the NTF
    bins = np.arange(first_bin, POINTS // 2, spacing)
    amplitudes = (2 * np.sin(math.pi * bins / POINTS)) ** 2
    amplitudes *= math.sqrt(power / np.sum(amplitudes ** 2 / 2))

    # sines by inverse FFT
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, bins.size)
    spectrum = np.zeros(POINTS // 2 + 1, dtype=complex)
    spectrum[bins] = amplitudes * np.exp(1j * (phases - math.pi / 2)) * POINTS / 2
    return np.fft.irfft(spectrum, POINTS), amplitudes[0] ** 2 / 2


def test_shaped_noise_above_the_band_adds_only_its_lower_tail():
    # The first shaped tone sits one bin past the band edge, so the six bins of
    # its lobe below it fall in band and the rest of the half power stays out.
    shaped, first_power = shaped_noise(0.5, BAND + 1)
    signal = sine(0.5, TONE) + comb(1e-6) + shaped
    expected = db(0.125 / (comb_power(1e-6) + SIDE_SHARE * first_power))
    assert sndr_db(signal, TONE, BAND) == pytest.approx(expected, abs=0.02)


def test_equal_tones_across_the_band_edge_put_one_in_band():
    # Tones in the last bin of the band and the first past it, in quadrature so
    # that their lobes add in power, are mirror images about the edge: exactly
    # one tone's power falls in band, whatever the window.
    edge = sine(1e-4, BAND, 0.3) + sine(1e-4, BAND + 1, 0.3 + math.pi / 2)
    signal = sine(0.5, TONE) + comb(1e-5) + edge
    expected = db(0.125 / (comb_power(1e-5) + 1e-4 ** 2 / 2))
    assert sndr_db(signal, TONE, BAND) == pytest.approx(expected, abs=0.02)


def test_tones_right_beside_the_lobe_count_again_under_it():
    # Tones seven bins either side, in quadrature with the signal so that the
    # overlapping lobes add in power, put their own bin and their outer side in
    # the side bins. The lobe's thirteen bins take the mean of the twelve side
    # bins, so those count 25/12 times in all. Unequal tones show each side.
    below, above = 1e-4, 0.5e-4
    signal = (sine(0.5, TONE) + comb(1e-5) + sine(below, TONE - 7, 0.3 + math.pi / 2)
              + sine(above, TONE + 7, 0.3 + math.pi / 2))
    in_sides = (OWN_SHARE + SIDE_SHARE) * (below ** 2 + above ** 2) / 2
    expected = db(0.125 / (comb_power(1e-5) + 25 / 12 * in_sides))
    assert sndr_db(signal, TONE, BAND) == pytest.approx(expected, abs=0.02)


def test_tone_half_a_bin_off_is_measured_whole():
    # A tone half a bin off leaks 120 dB down outside the lobe of either bin
    # beside it, so it measures as if it were coherent.
    signal = sine(0.5, TONE + 0.5) + comb(1e-5)
    expected = db(0.125 / comb_power(1e-5))
    for tone_bin in (TONE, TONE + 1):
        assert sndr_db(signal, tone_bin, BAND) == pytest.approx(expected, abs=0.01)


def test_window_sidelobes_are_170_db_down():
    power = power_spectrum(sine(1.0, TONE + 0.5))
    far = np.abs(np.arange(power.size) - (TONE + 0.5)) > 10
    assert power[far].max() < 1e-17 * 0.5


def test_start_up_offset_is_windowed_out():
    # The first samples, where the loop starts, fall where the window is near
    # zero. A plain mean would spread their offset over the record as a DC lobe.
    signal = sine(0.5, TONE) + comb(1e-5) + 0.5 * (TIME < 256)
    expected = db(0.125 / comb_power(1e-5))
    assert sndr_db(signal, TONE, BAND) == pytest.approx(expected, abs=0.01)


def test_tone_in_the_lowest_bins_is_noise_in_full():
    # A tone at bin 1 spreads over bins 0 to 7, and the weighted mean empties
    # bin 0, so every bin of its spectrum is in band and counts as noise.
    low = sine(1e-4, 1, 0.0)
    expected = db(0.125 / power_spectrum(low).sum())
    assert sndr_db(sine(0.5, TONE) + low, TONE, BAND) == pytest.approx(expected, abs=0.01)


def test_spectrum_of_coherent_tones_sums_to_their_power():
    nyquist = 0.2 * (-1.0) ** TIME
    signal = sine(0.3, 1000) + nyquist + 0.1
    assert power_spectrum(signal).sum() == pytest.approx(0.3 ** 2 / 2 + 0.2 ** 2, rel=1e-9)


def test_silent_record_fails():
    with pytest.raises(DataError, match="no noise"):
        sndr_db(np.zeros(POINTS), TONE, BAND)


# ------------------------------------------------------------------------------
# Bitstreams
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bits():
    stream, _, _ = simulate(LoopParameters.ideal(), tone(0.3))
    return stream


def test_sign_flip_keeps_the_sndr(bits):
    assert sndr_db(-bits, TONE_BIN, BAND) == pytest.approx(sndr_db(bits, TONE_BIN, BAND), abs=1e-9)


def test_ideal_bitstream_is_near_85_db(bits):
    assert 83 < sndr_db(bits, TONE_BIN, BAND) < 87


def test_ideal_bitstream_keeps_its_sndr(bits):
    # The ideal loop has no noise, so its bitstream and figure are fixed.
    assert sndr_db(bits, TONE_BIN, BAND) == pytest.approx(83.933, abs=0.02)


def test_model_tone_is_coherent():
    for phase in PHASES:
        tone_power, noise = band_powers(tone(phase), TONE_BIN, BAND)
        assert noise < 1e-25 * tone_power


# ------------------------------------------------------------------------------
# Bitstream files
# ------------------------------------------------------------------------------

def write(folder, text, name="bits.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_file_in_plus_minus_one(tmp_path):
    path = write(tmp_path, "bits 4\n1\n-1\n+1\n-1\n")
    assert read_bitstream(path).tolist() == [1, -1, 1, -1]


def test_file_in_one_zero(tmp_path):
    path = write(tmp_path, "bits 4\n1\n0\n1\n1\n")
    assert read_bitstream(path).tolist() == [1, -1, 1, 1]


def test_file_round_trip_keeps_the_sndr(tmp_path, bits):
    text = f"bits {bits.size}\n" + "".join("1\n" if bit > 0 else "0\n" for bit in bits)
    read = read_bitstream(write(tmp_path, text))
    assert np.array_equal(read, bits)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    ("bits 4\n1\n-1\n1\n", "truncated"),
    ("bits 4\n1\n-1\n1\n-", "truncated"),
    ("bits 3\n1\n-1\n1", "truncated"),
    ("bits 2\n1\n-1\n1\n", "padded"),
    ("bits 3\n1\nx1\n1\n", "line 3"),
    ("bits 3\n1\n1 1\n1\n", "line 3"),
    ("bits 3\n1\n2\n1\n", "line 3"),
    ("bits 3\n1\n0.5\n1\n", "line 3"),
    ("bits 3\n1\n0\n-1\n", "mixes"),
    ("1\n-1\n1\n", "line 1"),
    ("bits x\n1\n", "line 1"),
    ("bits 0\n", "no bits"),
])
def test_bad_file_fails_clearly(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_bitstream(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        read_bitstream(tmp_path / "none.txt")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "bits.bin"
    path.write_bytes(b"bits 2\n\xff\xfe\n1\n")
    with pytest.raises(DataError):
        read_bitstream(path)
