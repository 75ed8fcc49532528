#!/usr/bin/env python3
import argparse
import dataclasses
import json
import math
import sys

import numpy

from ideal_loop import CYCLES, RESET_CYCLES, SPLIT_CYCLE, A1, A2, SUMMER, FULL_CODE, accumulate

PHASES = ("phi1", "phi2")

# SINE RECORD
# 409 is prime, so every code of the record sees its own input phase and the quantisation
# error does not repeat. The tone falls 1.5 Hz below 1 kHz and needs no window.
RECORD_CODES = 4096
TONE_CYCLES = 409
AMPLITUDE_DBFS = -6.0
FULL_SCALE = 0.5            # V peak, differential


@dataclasses.dataclass(frozen=True)
class Integrator:
    ratio: float                    # Cs / Ci
    gain: float = math.inf          # OTA DC gain, V/V
    parasitic: float = 0.0          # summing-node capacitance over Ci
    crossover: float = math.inf     # loop-gain crossover in the integrating phase, Hz
    slew: float = math.inf          # output slew rate, V/s

    @property
    def denominator(self):
        return 1.0 + (1.0 + self.ratio + self.parasitic) / self.gain

    @property
    def pole(self):
        """Fraction of the held output that survives one charge transfer."""
        return (1.0 + (1.0 + self.parasitic) / self.gain) / self.denominator

    @property
    def step_gain(self):
        """Gain of the transferred charge, one for an ideal OTA."""
        return 1.0 / self.denominator

    def transfer(self, held, charge, phase_time):
        """Output at the end of one integrating phase, from the held output and Cs's voltage."""
        target = self.pole * held + self.step_gain * self.ratio * charge
        return target - self.settling_error(target - held, phase_time)

    def settling_error(self, step, phase_time):
        """What a single-pole loop, slewing first where the step asks for it, has left of a step."""
        size = abs(step)
        if size == 0.0 or (math.isinf(self.crossover) and math.isinf(self.slew)):
            return 0.0
        tau = 1.0 / (2.0 * math.pi * self.crossover)
        linear = self.slew * tau
        if size <= linear:
            return step * math.exp(-phase_time / tau)
        slewing = (size - linear) / self.slew
        if slewing >= phase_time:
            left = size - self.slew * phase_time
        elif tau == 0.0:
            left = 0.0
        else:
            left = linear * math.exp(-(phase_time - slewing) / tau)
        return math.copysign(left, step)


@dataclasses.dataclass(frozen=True)
class Parameters:
    first_four: Integrator
    first_one: Integrator
    second: Integrator
    vref: float = 0.5
    offset: float = 0.0             # added to the summer's sum, so minus the trip point on u
    noise_four: tuple = (0.0, 0.0)  # variance across Cs1 in phi1 and phi2, four slices, V^2
    noise_one: tuple = (0.0, 0.0)
    period: float = math.nan        # clock period, s

    @property
    def phase_time(self):
        return self.period / 2.0

    @property
    def conversion_time(self):
        return CYCLES * self.period

    def first(self, cycle):
        return self.first_four if cycle < SPLIT_CYCLE else self.first_one

    def noise(self, cycle):
        return self.noise_four if cycle < SPLIT_CYCLE else self.noise_one


def ideal(vref=0.5, period=1.0 / 1.5e6):
    """Parameters that make the model the ideal loop."""
    return Parameters(Integrator(A1), Integrator(A1), Integrator(A2), vref=vref, period=period)


def from_blocks(blocks):
    """Parameters from the block runs of scripts/model_blocks.py."""
    slew = blocks["slew_v_per_s"] if blocks["slew_v_per_s"] is not None else math.inf
    ci1 = sum(blocks["capacitors_f"]["ci1"]) / 2
    ci2 = sum(blocks["capacitors_f"]["ci2"]) / 2

    def integrator(ratio, figures, integrating):
        return Integrator(ratio, 10 ** (figures["gain_db"] / 20), figures["parasitic"] / integrating,
                          figures["crossover_hz"], slew)

    noise = blocks["noise_v2"]
    return Parameters(
        first_four=integrator(blocks["a1"], blocks["first"]["four"], ci1),
        first_one=integrator(blocks["a1"], blocks["first"]["one"], ci1),
        second=integrator(blocks["a2"], blocks["second"], ci2),
        vref=blocks["vref"],
        offset=-blocks["comparator"]["trip_v"],
        noise_four=tuple(noise["four"][phase] for phase in PHASES),
        noise_one=tuple(noise["one"][phase] for phase in PHASES),
        period=blocks["period_s"],
    )


# CONVERSION

def convert(parameters, source, start=0.0, generator=None):
    """One conversion from reset; source(t) is the input at time t, sampled at the end of phi1.

    Thermal noise is drawn from generator, and left out without one."""
    integrating = CYCLES - RESET_CYCLES
    if generator is None:
        draws = numpy.zeros((integrating, len(PHASES)))
    else:
        draws = generator.standard_normal((integrating, len(PHASES)))

    v1 = v2 = 0.0
    decisions = []
    for index, cycle in enumerate(range(RESET_CYCLES, CYCLES)):
        u = source(start + (cycle + 0.5) * parameters.period)
        y = SUMMER[0] * u + SUMMER[1] * v1 + SUMMER[2] * v2 + parameters.offset
        decision = 1 if y > 0 else -1
        decisions.append(decision)

        noise = sum(math.sqrt(variance) * draw for variance, draw in zip(parameters.noise(cycle), draws[index]))
        v1, v2 = (parameters.first(cycle).transfer(v1, u + noise - decision * parameters.vref,
                                                   parameters.phase_time),
                  parameters.second.transfer(v2, v1, parameters.phase_time))
    return accumulate(decisions)


def dc_code(parameters, vin, generator=None):
    return convert(parameters, lambda _time: vin, generator=generator)


def sine_codes(parameters, amplitude, frequency, count, seed=None, phase=0.0):
    """Codes of back-to-back conversions of a sine, the input moving within each conversion."""
    generator = None if seed is None else numpy.random.default_rng(seed)

    def source(time):
        return amplitude * math.sin(2.0 * math.pi * frequency * time + phase)

    return [convert(parameters, source, index * parameters.conversion_time, generator)
            for index in range(count)]


# SPECTRUM

def sndr_db(codes, tone_bin):
    """SNDR of a coherent record over the band from DC to half the code rate, rectangular window.

    The DC bin is left out, and every other bin but the tone's counts as noise and distortion."""
    samples = numpy.asarray(codes, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < tone_bin < count // 2:
        raise ValueError(f"tone bin {tone_bin} is not inside a record of {count}")
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    signal = power[tone_bin]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion")
    return 10.0 * math.log10(signal / rest)


def sine_test(parameters, seed, codes=RECORD_CODES, cycles=TONE_CYCLES, dbfs=AMPLITUDE_DBFS,
              full_scale=FULL_SCALE):
    """SNDR of the standard sine record and the tone it used."""
    frequency = cycles / (codes * parameters.conversion_time)
    amplitude = full_scale * 10 ** (dbfs / 20)
    record = sine_codes(parameters, amplitude, frequency, codes, seed)
    return sndr_db(record, cycles), frequency, amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description="cycle-level converter model")
    parser.add_argument("parameters", nargs="?", help="JSON file of scripts/model_blocks.py; ideal without")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vin", type=float, nargs="*", default=[-0.35, 0.0, 0.35])
    args = parser.parse_args(argv)
    if args.parameters:
        with open(args.parameters) as handle:
            parameters = from_blocks(json.load(handle))
    else:
        parameters = ideal()
    for vin in args.vin:
        code = dc_code(parameters, vin)
        print(f"vin {vin:+.4f} V  code {code:+6d}  ideal {round(FULL_CODE * vin / parameters.vref):+6d}")
    value, frequency, amplitude = sine_test(parameters, args.seed)
    print(f"sine {amplitude:.4f} V at {frequency:.2f} Hz, {RECORD_CODES} codes: SNDR {value:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
