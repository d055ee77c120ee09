import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import oqpsk  # noqa: E402
from model.chain import (FBB, OVERSAMPLE, Chain, cw_pout_dbm, imbalance, irr_dbc, irr_textbook_db,  # noqa: E402
                         tone_agreement, tone_figures, tone_sequence, worst)
from model.filter import fit_filter  # noqa: E402
from model.parameters import (IDEAL_CODE_CURRENT, IDEAL_CONVERSION, IDEAL_DRIVER_GAIN, ModelError,  # noqa: E402
                              ideal_parameters)
from model.plot import plot_spectrum  # noqa: E402
from model.waveform import BadWaveform, Sweep, read_ac_response, read_wrdata  # noqa: E402
from tools.codetable import read as read_code_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCH_TABLE = read_code_table(ROOT / "bench" / "codetable.csv")
QUADRATURE_TABLE = read_code_table(CASES / "quadrature_table.csv")
FREQUENCY = np.logspace(4, 8, 121)
CASE_SWEEP = Sweep.decade(4, 10e3, 100e6)  # the sweep that wrote ac_pole.txt


def sinc(x):
    return math.sin(math.pi * x) / (math.pi * x)


def code_lines(table):
    """DFT of the complex codes, in codes peak, by bin."""
    i_codes, q_codes = table
    baseband = (np.asarray(i_codes) - 7.5) + 1j * (np.asarray(q_codes) - 7.5)
    return np.fft.fft(baseband) / len(baseband)


def dbm(peak_volts):
    return 10 * math.log10(peak_volts ** 2 / (2 * 100) / 1e-3)


def one_pole(corner_hz, gain=7.6):
    return gain / (1 + 1j * FREQUENCY / corner_hz)


# TONE LINES
def test_known_power_tone():
    # wanted line = codes x A a code x ZOH sinc x V/A x driver gain, into 100 ohm
    wanted_codes = abs(code_lines(BENCH_TABLE)[1])
    current = wanted_codes * IDEAL_CODE_CURRENT * sinc(1 / 8)
    figures = tone_figures(ideal_parameters(), BENCH_TABLE)
    assert figures["pout_dbm"] == pytest.approx(dbm(current * IDEAL_CONVERSION * IDEAL_DRIVER_GAIN), abs=0.01)
    assert figures["tone_ua"] == pytest.approx(1e6 * current, rel=1e-3)


def test_tone_reads_the_bench_table_by_default():
    assert tone_figures(ideal_parameters()) == tone_figures(ideal_parameters(), BENCH_TABLE)


def test_filter_loss_at_the_tone():
    # A single pole at 10 MHz scales the 4 MHz line by |H(4 MHz)| exactly in the steady state.
    response = abs(1 / (1 + 4j / 10))
    flat = tone_figures(ideal_parameters(), BENCH_TABLE)
    filtered = tone_figures(ideal_parameters(filter_frequency=FREQUENCY, filter_i=one_pole(10e6),
                                             filter_q=one_pole(10e6)), BENCH_TABLE)
    assert filtered["tone_ua"] == pytest.approx(flat["tone_ua"] * response, rel=1e-3)
    assert filtered["pout_dbm"] - flat["pout_dbm"] == pytest.approx(20 * math.log10(response), abs=0.01)


def test_tone_is_periodic_with_a_slow_pole():
    # Half the response settles in 0.8 us, far longer than the window, so only an exact
    # periodic state gives the line of |H(4 MHz)|.
    response = 3.8 / (1 + 1j * FREQUENCY / 200e3) + 3.8 / (1 + 1j * FREQUENCY / 20e6)
    at_tone = abs(0.5 / (1 + 4e6j / 200e3) + 0.5 / (1 + 4e6j / 20e6))
    flat = tone_figures(ideal_parameters(), BENCH_TABLE)
    filtered = tone_figures(ideal_parameters(filter_frequency=FREQUENCY, filter_i=response, filter_q=response),
                            BENCH_TABLE)
    assert filtered["tone_ua"] == pytest.approx(flat["tone_ua"] * at_tone, rel=1e-3)
    fitted = fit_filter(FREQUENCY, response)
    currents = ideal_parameters().code_current_i[BENCH_TABLE[0]] + 1e-4
    start = fitted.periodic_state(currents, 1 / 32e6)
    _, end = fitted.held(currents, 1 / 32e6, 4, start)
    assert end == pytest.approx(start, rel=1e-9)


def test_cw_power_of_static_codes():
    # I at 15 and Q at 7: 7.5 and -0.5 codes of current
    volts = abs(7.5 - 0.5j) * IDEAL_CODE_CURRENT * IDEAL_CONVERSION * IDEAL_DRIVER_GAIN
    assert cw_pout_dbm(ideal_parameters(), 15, 7) == pytest.approx(dbm(volts), abs=0.001)


def test_driver_compression_and_range():
    levels = np.array([0.0, 0.1, 0.2])
    gain = IDEAL_DRIVER_GAIN * np.array([1.0, 1.0, 0.5]) * np.exp(1j * np.array([0.0, 0.0, 0.3]))
    parameters = ideal_parameters(driver_input_v=levels, driver_gain=gain)
    chain = Chain(parameters)
    assert abs(chain.driver(np.array([0.15]))[0]) == pytest.approx(0.15 * 0.75 * IDEAL_DRIVER_GAIN)
    assert np.angle(chain.driver(np.array([0.15]))[0]) == pytest.approx(0.15)
    chain.driver(np.array([0.219]))
    with pytest.raises(ModelError, match="beyond the measured"):
        chain.driver(np.array([0.221]))


@pytest.mark.parametrize("sign", [1, -1])
def test_known_45_degree_phase_error(sign):
    # The table's Q is its I two samples later, so with exact quadrature it has no image at all.
    exact = tone_figures(ideal_parameters(), QUADRATURE_TABLE)
    assert exact["irr_dbc"] > 150
    parameters = ideal_parameters(conversion_q=1j * IDEAL_CONVERSION * np.exp(1j * math.radians(sign * 45)))
    figures = tone_figures(parameters, QUADRATURE_TABLE)
    assert irr_textbook_db(1.0, 45.0) == pytest.approx(7.66, abs=0.005)
    assert figures["irr_dbc"] == pytest.approx(irr_textbook_db(1.0, 45.0), abs=0.05)


@pytest.mark.parametrize("phase, gain", [(45.0, 1.0), (-3.0, 1.02), (0.5, 0.99)])
def test_image_rejection_from_the_imbalance(phase, gain):
    # the modulator's own image, with the table's quantisation image left out
    conversion_q = 1j * gain * IDEAL_CONVERSION * np.exp(1j * math.radians(phase))
    parameters = ideal_parameters(conversion_q=conversion_q)
    ratio, error = imbalance(parameters)
    assert ratio == pytest.approx(gain, abs=1e-9)
    assert error == pytest.approx(phase, abs=1e-9)
    assert irr_dbc(parameters) == pytest.approx(irr_textbook_db(gain, phase), abs=1e-6)
    assert irr_dbc(parameters) == pytest.approx(tone_figures(parameters, QUADRATURE_TABLE)["irr_dbc"], abs=0.05)


def test_imbalance_reads_each_path_filter_and_slope():
    # Q has a 10 MHz pole and 1% more current a code, so at 4 MHz it is 1.01 / |1 + 0.4j|
    slow = 1 / (1 + 1j * FREQUENCY / 10e6)
    parameters = ideal_parameters(filter_frequency=FREQUENCY, filter_i=np.ones(len(FREQUENCY)), filter_q=slow,
                                  code_current_q=1.01 * IDEAL_CODE_CURRENT * (np.arange(16) - 7.5))
    ratio, error = imbalance(parameters)
    assert ratio == pytest.approx(1.01 / math.hypot(1, 0.4), rel=1e-3)
    assert error == pytest.approx(-math.degrees(math.atan(0.4)), abs=0.05)


def test_known_gain_error():
    parameters = ideal_parameters(conversion_q=1j * IDEAL_CONVERSION * 1.1)
    figures = tone_figures(parameters, QUADRATURE_TABLE)
    assert figures["irr_dbc"] == pytest.approx(irr_textbook_db(1.1, 0.0), abs=0.05)
    assert 25 < figures["irr_dbc"] < 27


def test_swapping_i_and_q_moves_the_tone_to_the_image():
    normal = tone_figures(ideal_parameters(), BENCH_TABLE)
    swapped = tone_figures(ideal_parameters(conversion_i=1j * IDEAL_CONVERSION, conversion_q=IDEAL_CONVERSION),
                           BENCH_TABLE)
    assert normal["irr_dbc"] > 45
    assert swapped["irr_dbc"] == pytest.approx(-normal["irr_dbc"], abs=0.01)
    swapped_codes = tone_figures(ideal_parameters(), BENCH_TABLE[::-1])
    assert swapped_codes["irr_dbc"] < -45


def test_ideal_counter_im3_from_the_codes():
    # The hold weights each line by sinc(f / 32 MHz).
    lines = code_lines(BENCH_TABLE)
    expected = 20 * math.log10(abs(lines[1]) * sinc(1 / 8) / (abs(lines[-3]) * sinc(3 / 8)))
    figures = tone_figures(ideal_parameters(), BENCH_TABLE)
    assert figures["cim3_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["cim3_dbc"] > 52


def test_lo_leakage_from_offset_and_feedthrough():
    offset = 2e-6
    feedthrough = 1e-3
    wanted = abs(code_lines(BENCH_TABLE)[1]) * IDEAL_CODE_CURRENT * sinc(1 / 8) * IDEAL_CONVERSION
    parameters = ideal_parameters(code_current_i=ideal_parameters().code_current_i + offset, feedthrough=feedthrough)
    carrier = abs(offset * IDEAL_CONVERSION + feedthrough)
    assert tone_figures(parameters, BENCH_TABLE)["lo_leakage_dbc"] == pytest.approx(20 * math.log10(wanted / carrier),
                                                                                   abs=0.01)


# WORST CORNER
@pytest.mark.parametrize("order", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
def test_worst_corner_in_both_orders(order):
    values = {"tt": -0.8, "ss_hot": -2.4, "ff_cold": 0.2}
    ordered = {corner: values[corner] for corner in order}
    assert worst(ordered, "min") == ("ss_hot", -2.4)
    assert worst(ordered, "max") == ("ff_cold", 0.2)


def test_worst_corner_refuses_missing_values():
    with pytest.raises(ModelError):
        worst({"tt": 1.0, "ss_hot": float("nan")}, "min")
    with pytest.raises(ModelError):
        worst({}, "max")
    with pytest.raises(ModelError):
        worst({"tt": 1.0}, "least")


# FILTER FIT
def test_fit_finds_the_poles():
    s = 2j * np.pi * FREQUENCY
    natural, quality, real = 2 * np.pi * 11e6, 0.6, 2 * np.pi * 80e6
    response = -7.6 * natural ** 2 / (s ** 2 + s * natural / quality + natural ** 2) / (1 + s / real)
    fitted = fit_filter(FREQUENCY, response)
    expected = np.concatenate([np.roots([1, natural / quality, natural ** 2]), [-real]])
    assert fitted.order == 3
    assert np.sort_complex(fitted.poles) == pytest.approx(np.sort_complex(expected), rel=1e-6)
    assert fitted.response(FREQUENCY) == pytest.approx(-response / 7.6, abs=1e-6)


def test_held_step_of_one_pole():
    # A step held from t = 0: 1 - exp(-t / tau) at every point of the grid, the first point at 0.
    fitted = fit_filter(FREQUENCY, one_pole(10e6))
    output, _ = fitted.held([0.0, 1.0, 1.0], 1 / 32e6, 8, state=np.zeros(1))
    time = np.arange(16) / (32e6 * 8)
    assert output[0] == pytest.approx(np.zeros(8), abs=1e-9)
    assert output[1:].ravel() == pytest.approx(1 - np.exp(-2 * np.pi * 10e6 * time), abs=2e-4)


def test_poor_fit_fails():
    phases = np.random.default_rng(7).uniform(0, 2 * np.pi, len(FREQUENCY))
    with pytest.raises(ModelError, match="no stable fit"):
        fit_filter(FREQUENCY, np.exp(1j * phases))


def test_parameters_are_checked():
    with pytest.raises(ModelError, match="code_current_i"):
        ideal_parameters(code_current_i=np.zeros(15))
    with pytest.raises(ModelError, match="filter_frequency"):
        ideal_parameters(filter_frequency=FREQUENCY[::-1], filter_i=np.ones(121), filter_q=np.ones(121))
    with pytest.raises(ModelError, match="codes lie"):
        cw_pout_dbm(ideal_parameters(), 16, 0)


def test_codes_left_out_of_a_run():
    # a mismatch sample measures only the tone's code pairs
    parameters = ideal_parameters()
    currents = parameters.code_current_i.copy()
    currents[4] = np.nan
    parameters = ideal_parameters(code_current_i=currents)
    assert tone_figures(parameters)["pout_dbm"] == pytest.approx(tone_figures(ideal_parameters())["pout_dbm"])
    with pytest.raises(ModelError, match=r"codes \[4\] were not measured"):
        cw_pout_dbm(parameters, 4, 7)
    with pytest.raises(ModelError, match="not finite"):
        ideal_parameters(code_current_i=np.where(np.arange(16) == 4, np.inf, currents))


# WAVEFORM FILES
def test_ac_file_reads_complex_columns():
    frequency, response = read_ac_response(CASES / "ac_pole.txt", "i(vsip)", CASE_SWEEP)
    assert response == pytest.approx(7.5 / (1 + 1j * frequency / 10e6), rel=1e-6)
    fitted = fit_filter(frequency, response)
    assert fitted.poles_hz == pytest.approx([-10e6], rel=1e-4)


def test_truncated_file_fails():
    path = CASES / "ac_truncated.txt"
    with pytest.raises(BadWaveform, match="ac_truncated.txt ends in the middle of a line"):
        read_wrdata(path, CASE_SWEEP)


def test_file_cut_at_a_line_end_fails():
    # 11 of 17 points, every line whole
    with pytest.raises(BadWaveform, match="ac_cut_at_line_end.txt holds 11 points where the deck asked for 17"):
        read_ac_response(CASES / "ac_cut_at_line_end.txt", "i(vsip)", CASE_SWEEP)


def test_file_of_another_span_fails():
    with pytest.raises(BadWaveform, match="spans 10000 to 1e\\+08 where the deck asked for 10000 to 1e\\+09"):
        read_wrdata(CASES / "ac_pole.txt", Sweep(17, 10e3, 1e9))


@pytest.mark.parametrize("sweep, points", [(Sweep.decade(20, 10e3, 100e6), 81), (Sweep.decade(10, 100e3, 10e6), 21),
                                           (Sweep.linear(1 / 32e6 / 32, 11 / 32e6), 353)])
def test_sweep_point_counts(sweep, points):
    assert sweep.points == points


def test_garbled_file_fails():
    path = CASES / "ac_garbled.txt"
    with pytest.raises(BadWaveform, match=r"ac_garbled.txt:10: a value is not a number"):
        read_ac_response(path, "i(vsip)", CASE_SWEEP)


def test_ac_file_needs_its_vector(tmp_path):
    with pytest.raises(BadWaveform, match="needs the columns frequency and i\\(vsqp\\)"):
        read_ac_response(CASES / "ac_pole.txt", "i(vsqp)", CASE_SWEEP)
    with pytest.raises(BadWaveform, match="is missing"):
        read_ac_response(tmp_path / "bbac.txt", "i(vsip)", CASE_SWEEP)


# TONE AGAINST THE TRANSISTORS
def one_pole_tone(codes, corner_hz, hold=1 / 32e6):
    """Quad current of a path whose filter is a single pole, in closed form on the model's grid,
    from the DC state of the first code."""
    current = IDEAL_CODE_CURRENT * (np.asarray(codes, dtype=float) - 7.5)
    decay = np.exp(-2 * np.pi * corner_hz * hold / OVERSAMPLE * np.arange(OVERSAMPLE))
    level, output = current[0], []
    for value in current:
        output.append(value + (level - value) * decay)
        level = value + (level - value) * decay[-1] * np.exp(-2 * np.pi * corner_hz * hold / OVERSAMPLE)
    return np.concatenate(output)


def write_tone(path, current_i, current_q, step=1 / 32e6 / OVERSAMPLE):
    time = step * np.arange(len(current_i))
    rows = [" time current_i current_q"] + [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(time, current_i, current_q)]
    path.write_text("\n".join(rows) + "\n")


def measured_tone(tmp_path, codes_i, codes_q, corner_hz):
    current_i, current_q = one_pole_tone(codes_i, corner_hz), one_pole_tone(codes_q, corner_hz)
    path = tmp_path / "tone.txt"
    step = 1 / 32e6 / OVERSAMPLE
    write_tone(path, np.append(current_i, current_i[-1]), np.append(current_q, current_q[-1]))
    data = read_wrdata(path, Sweep.linear(step, len(codes_i) / 32e6))
    return data["current_i"], data["current_q"]


def test_tone_sequence_holds_one_period():
    codes_i, codes_q = tone_sequence(2)
    assert len(codes_i) == 11
    assert (codes_i[0], codes_q[0]) == (BENCH_TABLE[0][7], BENCH_TABLE[1][7])
    assert sorted(codes_i[3:]) == sorted(BENCH_TABLE[0])


def test_tone_agrees_with_a_matching_filter(tmp_path):
    parameters = ideal_parameters(filter_frequency=FREQUENCY, filter_i=one_pole(10e6), filter_q=one_pole(10e6))
    codes_i, codes_q = tone_sequence(2)
    current_i, current_q = measured_tone(tmp_path, codes_i, codes_q, 10e6)
    figures = tone_agreement(parameters, codes_i, codes_q, current_i, current_q, 2)
    assert abs(figures["tone_error_db"]) < 0.01
    # close to the steady state of the tone after the lead
    steady = tone_figures(parameters)["pout_dbm"]
    assert figures["tone_model_dbm"] == pytest.approx(steady, abs=0.1)


@pytest.mark.parametrize("scale, least, most", [(0.5, -2.5, -1.0), (2.0, 0.3, 0.7)])
def test_slipped_filter_moves_the_tone_error(tmp_path, scale, least, most):
    # The transistors keep the 10 MHz pole and the model's fitted pole is moved. Halving it costs
    # the tone more than 1 dB; doubling it gains only what the tone itself gains.
    parameters = ideal_parameters(filter_frequency=FREQUENCY, filter_i=one_pole(10e6), filter_q=one_pole(10e6))
    codes_i, codes_q = tone_sequence(2)
    current_i, current_q = measured_tone(tmp_path, codes_i, codes_q, 10e6)
    chain = Chain(parameters)
    chain.filter_i, chain.filter_q = chain.filter_i.scaled(scale), chain.filter_q.scaled(scale)
    slipped = tone_agreement(chain, codes_i, codes_q, current_i, current_q, 2)
    assert least < slipped["tone_error_db"] < most
    own = tone_figures(chain)["pout_dbm"] - tone_figures(parameters)["pout_dbm"]
    assert slipped["tone_error_db"] == pytest.approx(own, abs=0.1)


def test_tone_needs_the_whole_grid(tmp_path):
    codes_i, codes_q = tone_sequence(2)
    current_i, current_q = measured_tone(tmp_path, codes_i, codes_q, 10e6)
    with pytest.raises(ModelError, match="points where the codes need"):
        tone_agreement(ideal_parameters(), codes_i, codes_q, current_i[:100], current_q[:100], 2)


# MIXER CASES
def mixer_case(step_ua, conversion_i, conversion_q, feedthrough, scale=1.0):
    idc = step_ua * 1e-6 if step_ua > 0 else 1e-8
    qdc = -step_ua * 1e-6 if step_ua < 0 else -2e-8
    line = scale * (conversion_i * idc + conversion_q * qdc + feedthrough)
    return {"step_ua": step_ua, "input": line, "idc": idc, "qdc": qdc}


def test_mixer_cases_solve_the_conversions():
    from model.runs import mixer_parameters

    known = (135 * np.exp(0.3j), 133j * np.exp(0.3j), 2e-4 - 1e-4j)
    cases = [mixer_case(step, *known) for step in (0.0, 140.0, -140.0)]
    assert mixer_parameters(cases) == pytest.approx(known, rel=1e-9)

    # a settled case 2% above the short ones lifts all three and keeps their ratios
    settled = mixer_case(140.0, *known, scale=1.02)
    assert mixer_parameters(cases, settled) == pytest.approx([1.02 * value for value in known], rel=1e-9)


# O-QPSK EVM
def test_chip_table():
    # Symbols 0, 1, 8 and 15 as typed from the standard's symbol-to-chip table
    table = ["".join(map(str, row)) for row in oqpsk.chip_table()]
    assert table[0] == "11011001110000110101001000101110"
    assert table[1] == "11101101100111000011010100100010"
    assert table[8] == "10001100100101100000011101111011"
    assert table[15] == "11001001011000000111011110111000"
    assert len(oqpsk.chips()) >= 1000


def chip_reference(chip_values):
    # I chips peak on the real axis, Q chips on the imaginary one
    polar = 2.0 * chip_values - 1
    return np.where(np.arange(len(polar)) % 2 == 0, polar, 1j * polar)


def code_domain_evm(q_gain=1.0):
    """EVM of the codes held at each chip instant, after the best complex gain."""
    chip_values = oqpsk.chips()
    codes_i, codes_q = oqpsk.codes(chip_values)
    index = (np.arange(len(chip_values)) + 1 + oqpsk.LEAD_CHIPS) * 16
    measured = (codes_i[index] - 7.5) + 1j * q_gain * (codes_q[index] - 7.5)
    reference = chip_reference(chip_values)
    gain = np.vdot(measured, reference) / np.vdot(measured, measured)
    return 100 * np.sqrt(np.sum(np.abs(gain * measured - reference) ** 2) / len(reference))


def test_half_sine_at_the_chip_peaks():
    chip_values = oqpsk.chips()
    envelope = oqpsk.half_sine(chip_values, oqpsk.sampling_instants(len(chip_values)))
    assert envelope == pytest.approx(chip_reference(chip_values), abs=1e-12)


def test_ideal_evm_is_the_code_quantisation():
    # A 16-level code has no zero, so every half-sine crossing is half a code off.
    figures = oqpsk.evm_pct(ideal_parameters())
    assert figures["evm_signal_pct"] == pytest.approx(code_domain_evm(), abs=0.01)
    assert 7.0 < figures["evm_pct"] < 8.0
    assert figures["evm_noise_pct"] == 0


def test_evm_grows_with_gain_imbalance():
    ideal = oqpsk.evm_pct(ideal_parameters())["evm_pct"]
    figures = oqpsk.evm_pct(ideal_parameters(conversion_q=1j * IDEAL_CONVERSION * 1.2))
    assert figures["evm_signal_pct"] == pytest.approx(code_domain_evm(q_gain=1.2), abs=0.05)
    # 20% of Q gain leaves about 9% of error at the peaks after the best gain
    assert figures["evm_pct"] == pytest.approx(math.hypot(ideal, 100 * 0.2 / 2.2), abs=0.5)


def test_evm_noise_estimate():
    density = 4e-8
    figures = oqpsk.evm_pct(ideal_parameters(noise_i=density, noise_q=density))
    # Both paths over 1 MHz each, against a peak of 6.5 to 7.5 codes
    noise_current = density * math.sqrt(2 * 1e6)
    assert noise_current / (7.5 * IDEAL_CODE_CURRENT) < figures["evm_noise_pct"] / 100
    assert figures["evm_noise_pct"] / 100 < noise_current / (6.5 * IDEAL_CODE_CURRENT)
    assert figures["evm_pct"] == pytest.approx(math.hypot(figures["evm_signal_pct"], figures["evm_noise_pct"]))


def test_evm_with_a_filter_finds_its_delay():
    figures = oqpsk.evm_pct(ideal_parameters(filter_frequency=FREQUENCY, filter_i=one_pole(10e6),
                                             filter_q=one_pole(10e6)))
    # A 10 MHz pole delays the half-sine by close to its time constant, 15.9 ns.
    assert 12 < figures["delay_ns"] < 20
    assert figures["evm_signal_pct"] < code_domain_evm()


# SPECTRUM PICTURE
def test_spectrum_png(tmp_path):
    import matplotlib.image

    path = plot_spectrum(tmp_path / "spectrum.png", ideal_parameters())
    assert matplotlib.image.imread(path).shape[:2] == (360, 640)


def test_spectrum_from_an_envelope(tmp_path):
    envelope = Chain(ideal_parameters()).tone(QUADRATURE_TABLE)
    assert envelope.line(FBB) == pytest.approx(envelope.line(FBB, envelope.output))
    plot_spectrum(tmp_path / "spectrum.png", envelope)
    assert (tmp_path / "spectrum.png").stat().st_size > 5000


# START-UP TRIM
def trim_failures(search):
    """Known answers of the trim's SAR with a comparator without residual, in LSB. Each word is T5
    (the sign, 1 for the N side) above the magnitude T4..T0."""
    from model.trim import level

    failures = []
    for offset, word in ((5.3, 32 + 5), (-5.3, 5), (0.2, 32), (-0.7, 0), (40.0, 63), (-40.0, 31), (31.3, 63), (-31.6, 31)):
        found = search(offset, 1.0)
        if found != word:
            failures.append(f"offset {offset}: word {found}, not {word}")
    for offset in np.linspace(-31.4, 31.4, 629):
        left = offset + level(search(offset, 1.0))
        if not -0.5 <= left <= 0.5:
            failures.append(f"offset {offset:.2f}: {left:.2f} LSB left")
    return failures


def test_trim_search_known_answers():
    from model.trim import level, search

    assert trim_failures(search) == []
    # 5.3 LSB takes sign 1 and magnitude 5, whose level of 5.5 LSB leaves 0.2 LSB
    assert level(search(5.3, 1.0)) == -5.5
    assert search(5.3e-6, 1e-6) == search(5.3, 1.0)


def test_trim_search_with_the_sign_swapped_fails():
    from model.trim import search

    def swapped(offset, lsb):
        return search(-offset, lsb)

    def kept_on_the_other_decision(offset, lsb):
        word = search(offset, lsb)
        return word ^ 31

    assert trim_failures(swapped)
    assert trim_failures(kept_on_the_other_decision)


def test_trim_levels_have_no_zero():
    from model.trim import level

    assert [level(word) for word in (0, 1, 31, 32, 33, 63)] == [0.5, 1.5, 31.5, -0.5, -1.5, -31.5]
    with pytest.raises(ModelError):
        level(64)


def test_comparator_residual_is_repeatable():
    from model.trim import RESIDUAL_SIGMA_V, comparator_residual

    assert comparator_residual(7, "i") == comparator_residual(7, "i")
    assert comparator_residual(7, "i") != comparator_residual(7, "q")
    assert comparator_residual(7, "i") != comparator_residual(8, "i")
    draws = np.array([comparator_residual(seed, "q") for seed in range(1, 2001)])
    assert np.std(draws) == pytest.approx(RESIDUAL_SIGMA_V, rel=0.06)
    with pytest.raises(ModelError):
        comparator_residual(None, "i")


def test_comparator_residual_moves_the_decision():
    from model.trim import search

    # 5.3 LSB with 0.9 LSB against it tests as 4.4 LSB, so the search keeps 4
    assert search(5.3, 1.0, residual=-0.9) == 32 + 4


UNITS_OF = {0: 1, 1: 2, 3: 4, 7: 8}


def core_run_readings(offsets, lsb=3e-6, code_step=150e-6, half_lsb=True, drop=None):
    """Readings of an ideal core run: each width is width/8 of the top one, with its own offset a
    path, and the trim DAC has the half LSB or a zero code."""
    from model.runs import MIRROR_WIDTHS, SAMPLE_CODE_PAIRS, core_plan, core_points
    from model.trim import level

    readings = {}
    for point in core_points(core_plan(SAMPLE_CODE_PAIRS, MIRROR_WIDTHS)):
        ratio = UNITS_OF[point.width] / 8
        reading = {}
        for path in ("i", "q"):
            code, word = getattr(point, f"code_{path}"), getattr(point, f"trim_{path}")
            trim = level(word) if half_lsb else (word % 32) * (-1 if word >= 32 else 1)
            reading[f"current_{path}"] = ratio * (code_step * (code - 7.5) + trim * lsb) + offsets[point.width, path]
        reading["common"] = 4e-3 * ratio
        reading["drop"] = 185.0 * reading["common"] if drop is None else drop
        readings[point] = reading
    return readings


@pytest.mark.parametrize("half_lsb", [True, False])
def test_trim_reads_the_core_run(half_lsb):
    from model.trim import Trim

    offsets = {(width, path): (1 if path == "i" else -1) * 1e-6 * (2.3 + width) for width in (0, 1, 3, 7) for path in "iq"}
    trim = Trim(core_run_readings(offsets, half_lsb=half_lsb), full=False)
    assert trim.load == pytest.approx(185.0)
    for path in "iq":
        assert trim.dacs[path].lsb == pytest.approx(3e-6)
        assert trim.dacs[path].code0_step == pytest.approx(1.0 if half_lsb else 0.0, abs=1e-9)
        for width in (0, 1, 3, 7):
            ratio = UNITS_OF[width] / 8
            assert trim.ratios[width, path] == pytest.approx(ratio)
            assert trim.offsets[width, path] == pytest.approx(offsets[width, path], abs=1e-12)
            expected = ratio * 150e-6 * (np.arange(16) - 7.5) + offsets[width, path]
            assert trim.currents[width, path] == pytest.approx(expected, abs=1e-12)
    # 9.3 uA against 3 uA an LSB: I takes sign 1 and magnitude 3, Q sign 0 and magnitude 3
    words, residuals = trim.words(None)
    assert words == {"i": 32 + 3, "q": 3}
    assert residuals == {"i": 0.0, "q": 0.0}


def test_trim_refuses_a_reversed_dac():
    from model.trim import Trim

    offsets = {(width, path): 0.0 for width in (0, 1, 3, 7) for path in "iq"}
    with pytest.raises(ModelError, match="sign convention"):
        Trim(core_run_readings(offsets, lsb=-3e-6), full=False)


def test_trim_needs_its_readings():
    from model.runs import CorePoint, RunError, core_readings
    from model.trim import Trim

    offsets = {(width, path): 0.0 for width in (0, 1, 3, 7) for path in "iq"}
    readings = core_run_readings(offsets)
    del readings[CorePoint(7, 8, 63, 63)]
    with pytest.raises(ModelError, match="trim word 63"):
        Trim(readings, full=False)
    with pytest.raises(ModelError, match="load"):
        Trim(core_run_readings(offsets, drop=0.0), full=False)
    points = [CorePoint(1, 14), CorePoint(7, 8)]
    printed = {"current_i_0": 1.0, "current_q_0": 1.0, "common_0": 1.0, "drop_0": 1.0,
               "current_i_1": 1.0, "current_q_1": 1.0, "common_1": 1.0}
    with pytest.raises(RunError, match="drop_1"):
        core_readings(printed, points)


def test_sample_without_a_trim_figure_fails():
    from model.__main__ import SAMPLE_FIGURES, chosen

    figures = {name: 1.0 for name in SAMPLE_FIGURES}
    assert chosen(figures, SAMPLE_FIGURES) == figures
    for name in ("lo_leakage_trimmed_dbc", "trim_code_q", "evm_trimmed_pct", "lo_leakage_trimmed_w1_dbc"):
        missing = {key: value for key, value in figures.items() if key != name}
        with pytest.raises(ModelError, match=name):
            chosen(missing, SAMPLE_FIGURES)
        with pytest.raises(ModelError, match=name):
            chosen({**figures, name: float("nan")}, SAMPLE_FIGURES)


def test_trimmed_leak_of_an_ideal_chain():
    from model.trim import Trim, trim_figures

    # 20 uA of I offset at every width and no feedthrough: the trim leaves less than an LSB
    offsets = {(width, path): (20e-6 if path == "i" else 0.0) * UNITS_OF[width] / 8 for width in (0, 1, 3, 7)
               for path in "iq"}
    trim = Trim(core_run_readings(offsets), full=False)
    responses = {width: (FREQUENCY, np.ones(len(FREQUENCY)), np.ones(len(FREQUENCY))) for width in (0, 1, 3, 7)}
    parameters = trim.parameters(ideal_parameters(), responses, 7)
    figures = trim_figures(trim, Chain(parameters), responses, seed=3)
    assert figures["trim_code_i"] == 32 + 6
    assert figures["lo_leakage_trimmed_dbc"] > figures["lo_leakage_w8_dbc"] + 15
    for units in (1, 2, 4, 8):
        # offsets and trim scale alike here, so every width keeps the top width's leak
        assert figures[f"lo_leakage_w{units}_dbc"] == pytest.approx(figures["lo_leakage_w8_dbc"], abs=0.01)
        assert figures[f"lo_leakage_trimmed_w{units}_dbc"] == pytest.approx(figures["lo_leakage_trimmed_w8_dbc"], abs=0.01)
    assert figures["evm_trimmed_pct"] < figures["evm_untrimmed_pct"]
