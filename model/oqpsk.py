import numpy as np

from .chain import OVERSAMPLE, SAMPLE_RATE, as_chain
from .parameters import CODES, MIDSCALE

# IEEE 802.15.4 O-QPSK PHY, 2450 MHz band
CHIP_RATE = 2e6
SAMPLES_PER_CHIP = int(SAMPLE_RATE / CHIP_RATE)
SYMBOL_ZERO = "11011001110000110101001000101110"  # chips c0 to c31 of data symbol 0
PREAMBLE = [0] * 8  # four zero octets
SFD = [7, 10]  # octet 0xA7, low nibble first
PAYLOAD_SYMBOLS = 26
SEED = 802154
AMPLITUDE = 7.0  # codes, peak of each half-sine
CHANNEL_HZ = 2e6  # noise bandwidth at RF, 1 MHz a side of the carrier
LEAD_CHIPS = 2  # idle chips ahead of the frame
TAIL_CHIPS = 3


def chip_table():
    """The 16 chip sequences. Symbols 1 to 7 are symbol 0 rotated right by four chips a step, and
    symbols 8 to 15 are symbols 0 to 7 with every odd chip inverted."""
    zero = np.array([int(chip) for chip in SYMBOL_ZERO])
    table = [np.roll(zero, 4 * symbol) for symbol in range(8)]
    odd = np.arange(32) % 2 == 1
    table += [np.where(odd, 1 - row, row) for row in table[:8]]
    return np.array(table)


def symbols():
    payload = np.random.default_rng(SEED).integers(0, 16, PAYLOAD_SYMBOLS)
    return np.concatenate([PREAMBLE, SFD, payload]).astype(int)


def chips():
    return chip_table()[symbols()].ravel()


def half_sine(chip_values, time):
    """I + jQ of the ideal O-QPSK envelope at the given times, one chip period being 1. Even chips
    go to I, odd chips to Q one chip later, each a half-sine two chips long."""
    polar = 2.0 * chip_values - 1
    envelope = np.zeros(len(time), dtype=complex)
    for index, value in enumerate(polar):
        start = index
        inside = (time >= start) & (time < start + 2)
        pulse = value * np.sin(np.pi * (time[inside] - start) / 2)
        envelope[inside] += pulse if index % 2 == 0 else 1j * pulse
    return envelope


def codes(chip_values, lead=LEAD_CHIPS, tail=TAIL_CHIPS):
    """4-bit I and Q codes at 32 MS/s with some idle chips ahead and behind. Each code holds the
    value at the middle of its sample period."""
    count = (lead + len(chip_values) + tail) * SAMPLES_PER_CHIP
    time = (np.arange(count) + 0.5) / SAMPLES_PER_CHIP - lead
    envelope = half_sine(chip_values, time)
    return quantise(envelope.real), quantise(envelope.imag)


def quantise(values):
    return np.clip(np.floor(MIDSCALE + AMPLITUDE * values + 0.5), 0, CODES - 1).astype(int)


def sampling_instants(chip_count):
    """Each chip's peak, in chips from the first chip's start: I chip n at 2n + 1 and Q chip n at
    2n + 2, so chip k peaks at k + 1."""
    return np.arange(chip_count) + 1.0


def fitted_error(measured, reference):
    """Error of the measured points after one complex gain, rms over rms of the reference."""
    gain = np.vdot(measured, reference) / np.vdot(measured, measured)
    error = gain * measured - reference
    return np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(reference) ** 2)), gain


def frame_envelope(source):
    chip_values = chips()
    return as_chain(source).envelope(*codes(chip_values))


def evm_pct(source, envelope=None):
    """EVM of the chain for the O-QPSK frame, with the noise estimate added in rms. envelope is the
    frame's envelope through this chain where it has been computed already."""
    chain = as_chain(source)
    parameters = chain.parameters
    chip_values = chips()
    envelope = frame_envelope(chain) if envelope is None else envelope

    # Delay search
    # The delay is taken in whole envelope steps of 1 ns over one chip, the best fit kept.
    per_chip = SAMPLES_PER_CHIP * OVERSAMPLE
    instants = sampling_instants(len(chip_values))
    reference = half_sine(chip_values, instants)
    points = np.round((instants + LEAD_CHIPS) * per_chip).astype(int)
    best = None
    for delay in range(per_chip):
        error, gain = fitted_error(envelope.output[points + delay], reference)
        if best is None or error < best[0]:
            best = (error, gain, delay)
    error, gain, delay = best

    # Noise estimate
    # Each path's output noise density is taken as flat over the channel, which spans 1 MHz of each
    # path's baseband, and is referred to the reference through the driver's gain at the rms input.
    bandwidth = CHANNEL_HZ / 2
    noise_input = np.sqrt((abs(parameters.conversion_i) * parameters.noise_i) ** 2
                          + (abs(parameters.conversion_q) * parameters.noise_q) ** 2) * np.sqrt(bandwidth)
    rms_input = np.sqrt(np.mean(np.abs(envelope.driver_input[points + delay]) ** 2))
    driver_gain = abs(chain.driver(np.array([rms_input]))[0] / rms_input)
    noise = abs(gain) * driver_gain * noise_input / np.sqrt(np.mean(np.abs(reference) ** 2))

    return {
        "evm_pct": float(100 * np.hypot(error, noise)),
        "evm_signal_pct": float(100 * error),
        "evm_noise_pct": float(100 * noise),
        "delay_ns": float(1e9 * delay * envelope.step),
        "chips": len(chip_values),
    }
