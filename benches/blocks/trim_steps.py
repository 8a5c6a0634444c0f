# Channel gain at every trim code

from __future__ import annotations

import sys

from herlume import measure
from herlume.ngspice_tester import NgspiceTester
from herlume.serial import CODE_MAX
from herlume.trim import CHARGE_FC, TARGET_MV_FC


def main() -> int:
    tester = NgspiceTester.from_options({})

    # load every code through the serial port and fire the calibrated charge
    gains = []
    for code in range(CODE_MAX + 1):
        tester.load_code(code)
        gain = tester.measure_gain(CHARGE_FC)
        print(f"code {code:2d}: {gain:.4f} mV/fC", flush=True)
        gains.append(gain)

    # each step is the gain change to the next code over the lower gain
    try:
        steps = list(measure.trim_steps_percent(gains))
    except measure.WaveformError as error:
        print(f"trim steps: {error}", file=sys.stderr)
        return 1
    worst = max(range(CODE_MAX), key=lambda code: steps[code])

    # place the target between the codes around it
    centre = None
    for code in range(CODE_MAX):
        if gains[code] >= TARGET_MV_FC > gains[code + 1]:
            centre = code + (gains[code] - TARGET_MV_FC) / (gains[code] - gains[code + 1])

    for code, gain in enumerate(gains):
        print(f"gain_code{code}_mv_fc = {gain:.4f}")
    print(f"step_code0_pct = {steps[0]:.4f}")
    print(f"step_max_pct = {steps[worst]:.4f}")
    print(f"step_min_pct = {min(steps):.4f}")
    print(f"step_max_from_code = {worst}")
    print(f"span_low_pct = {100 * (gains[0] / TARGET_MV_FC - 1):.3f}")
    print(f"span_high_pct = {100 * (gains[CODE_MAX] / TARGET_MV_FC - 1):.3f}")
    if centre is None:
        print(f"{TARGET_MV_FC} mV/fC lies outside the trim range", flush=True)
        print("target_in_range = 0")
    else:
        print(f"target_code = {centre:.3f}")
        print("target_in_range = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
