import os
import sys

import numpy as np

from model import runs
from model.chain import Chain, cw_pout_dbm, imbalance, irr_textbook_db, tone_agreement, tone_figures, tone_sequence
from model.oqpsk import evm_pct
from model.parameters import ModelError
from model.trim import UNITS, Trim, trim_figures
from model.waveform import BadWaveform

CW_CODES = (14, 7)
SAMPLE_FIGURES = (
    "irr_dbc", "lo_leakage_dbc", "tone_image_dbc", "iq_gain_error_pct", "iq_phase_error_deg",
    "mixer_gain_error_pct", "mixer_phase_error_deg", "tone_ua",
    "lo_leakage_trimmed_dbc", "trim_code_i", "trim_code_q", "evm_untrimmed_pct", "evm_trimmed_pct",
    "trim_lsb_i_ua", "trim_lsb_q_ua", "trim_code0_step_i_lsb", "trim_code0_step_q_lsb",
    "trim_offset_i_lsb", "trim_offset_q_lsb", "trim_left_i_lsb", "trim_left_q_lsb",
    "trim_residual_i_mv", "trim_residual_q_mv", "trim_load_ohm",
    *(f"lo_leakage{kind}_w{UNITS[width]}_dbc" for kind in ("", "_trimmed") for width in runs.MIRROR_WIDTHS))


def report(name, value):
    print(f"{name} = {value:.6g}")


def chosen(figures, names):
    """The named figures, each of which must be there and be a number."""
    missing = [name for name in names if name not in figures or np.isnan(figures[name])]
    if missing:
        raise ModelError("no figure for " + ", ".join(missing))
    return {name: figures[name] for name in names}


def evaluate(context, parameters, responses, readings, nominal):
    trim = Trim(readings, full=nominal)
    parameters = trim.parameters(parameters, responses, runs.TOP_WIDTH)
    chain = Chain(parameters)
    figures = tone_figures(chain)
    figures["tone_image_dbc"] = figures.pop("irr_dbc")
    gain_ratio, phase_error = imbalance(chain)
    figures["irr_dbc"] = irr_textbook_db(gain_ratio, phase_error)
    figures["iq_gain_error_pct"] = 100 * (gain_ratio - 1)
    figures["iq_phase_error_deg"] = phase_error
    ratio = parameters.conversion_q / parameters.conversion_i
    figures["mixer_gain_error_pct"] = 100 * (abs(ratio) - 1)
    figures["mixer_phase_error_deg"] = np.degrees(np.angle(ratio)) - 90
    figures["fit_poles"] = len(chain.filter_i.poles)
    figures.update(trim_figures(trim, chain, responses, None if nominal else context.sample))
    if not nominal:
        return chosen(figures, SAMPLE_FIGURES)

    # TONE AGAINST THE TRANSISTORS
    # The clocked baseband run checks the codes, the hold and the filters, and the CW run of the
    # whole chain checks the conversion and the driver that both tone powers share.
    codes_i, codes_q = tone_sequence(runs.TONE_LEAD_CODES)
    (current_i, current_q), figures["cw_chain_dbm"] = runs.in_parallel(
        lambda: runs.tone_currents(context, codes_i, codes_q), lambda: runs.chain_cw_dbm(context, *CW_CODES))
    figures.update(tone_agreement(chain, codes_i, codes_q, current_i, current_q, runs.TONE_LEAD_CODES))
    figures["cw_model_dbm"] = cw_pout_dbm(chain, *CW_CODES)
    figures["cw_error_db"] = figures["cw_model_dbm"] - figures["cw_chain_dbm"]
    figures["pout_error_db"] = figures["tone_error_db"] + figures["cw_error_db"]

    # TONE LOSS AT EACH MIRROR WIDTH
    for width, (frequency, response_i, response_q) in responses.items():
        at_tone = np.interp(np.log(4e6), np.log(frequency), np.abs(response_i))
        figures[f"filter_loss_w{width}_db"] = 20 * np.log10(abs(response_i[0]) / at_tone)

    # EVM AND NOISE
    evm = evm_pct(chain)
    figures.update({name: evm[name] for name in ("evm_pct", "evm_signal_pct", "evm_noise_pct")})
    figures["noise_i_pa_rthz"] = 1e12 * parameters.noise_i
    figures["noise_q_pa_rthz"] = 1e12 * parameters.noise_q
    # matplotlib is loaded here only, because a mismatch sample draws no picture
    from model.plot import plot_spectrum

    plot_spectrum(context.folder / "spectrum.png", chain)
    return figures


def main():
    try:
        context = runs.Context.from_environment()
        if os.environ.get("MODEL_SETTLING"):
            for name, value in runs.settling(context).items():
                report(name, value)
            return 0
        nominal = context.sample is None
        parameters, responses, cases, readings = runs.block_parameters(context, full=nominal)
        figures = evaluate(context, parameters, responses, readings, nominal)
    except (runs.RunError, BadWaveform, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
