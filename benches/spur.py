"""Reference spur: block runs at the corner, then the loop model to steady state."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from scripts import blocks, loop_model, pll
from scripts.spice import Corner, Runner


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)

    result = pll.trim_part(runner, corner)
    params, params_path, binary = blocks.corner_model(runner, corner, [result.code], "benches/spur.py")

    # Steady state on the model
    record, spur = loop_model.spur_run(binary, corner.folder, params_path, result.code, corner.vdd)
    offset = loop_model.static_offset_s(record, loop_model.SPUR_SETTLE / 2)
    ripple = np.ptp(record.samples[:, 2])
    print(f"cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()))
    print(f"band_code = {result.code}")
    print(f"model_locked_vctrl_v = {np.mean(record.samples[:, 3]):.4f}")
    print(f"model_vtune_ripple_uv = {ripple * 1e6:.3f}")
    print(f"model_static_offset_ps = {offset * 1e12:.3f}")
    print(f"reset_pulse_ps = {params['reset_pulse_s'] * 1e12:.2f}")
    print(f"ref_spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    main()
