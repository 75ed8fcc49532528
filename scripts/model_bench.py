#!/usr/bin/env python3
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import converter_model as model  # noqa: E402
import model_blocks  # noqa: E402

# Fixed so that a rerun at the same corner draws the same noise
NOISE_SEED = 20240


def describe(blocks):
    first, second, comparator = blocks["first"], blocks["second"], blocks["comparator"]
    lines = [
        f"a1 {blocks['a1']:.5f}, a2 {blocks['a2']:.5f} (Cs over Ci with the capacitors in parallel)",
        f"comparator trip on u {comparator['trip_v'] * 1e3:.3f} mV "
        f"({comparator['offset_mv']:.3f} mV at its input, summer gain {comparator['summer_gain']:.5f})",
        f"input noise from the per-cycle variances {blocks['input_noise_uvrms']:.2f} uV rms",
    ]
    for label in ("four", "one"):
        figures = first[label]
        lines.append(f"first OTA, {label} slice{'s' if label == 'four' else ''}: {figures['gain_db']:.2f} dB, "
                     f"crossover {figures['crossover_hz'] / 1e6:.3f} MHz, feedback {figures['feedback']:.4f}, "
                     f"summing node {figures['parasitic'] * 1e15:.1f} fF")
    lines.append(f"second OTA: {second['gain_db']:.2f} dB, crossover {second['crossover_hz'] / 1e6:.3f} MHz, "
                 f"feedback {second['feedback']:.4f}, summing node {second['parasitic'] * 1e15:.1f} fF")
    if blocks["slew_v_per_s"] is None:
        lines.append("no slew figure from the block runs, so the integrators settle linearly")
    return lines


def main():
    started = time.monotonic()
    try:
        blocks = model_blocks.block_parameters()
    except (model_blocks.BlockError, OSError, ValueError) as error:
        print(f"model block runs failed: {error}", file=sys.stderr)
        return 1
    simulated = time.monotonic()

    parameters = model.from_blocks(blocks)
    sndr, frequency, amplitude = model.sine_test(parameters, NOISE_SEED)
    for line in describe(blocks):
        print(f"note: {line}")
    print(f"note: sine {amplitude * 1e3:.2f} mV peak ({model.AMPLITUDE_DBFS:.0f} dBFS) at {frequency:.2f} Hz, "
          f"{model.TONE_CYCLES} cycles in {model.RECORD_CODES} codes")
    print("note: rectangular window on the coherent record, SNDR from the first bin to half the code rate")
    print(f"note: noise seed {NOISE_SEED}, block runs {simulated - started:.0f} s, "
          f"model {time.monotonic() - simulated:.1f} s")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
