"""Fit of the q sweep, and the residual curve for the model."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllmeas.pump import detector_slope, fit_qsweep, read_points  # noqa: E402
from pllmeas.waves import MeasureError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        print(f"qsweep: {log} is missing", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    try:
        points = read_points(text, "qsweep_point")
        if len(points) != 17:
            raise MeasureError(f"{len(points)} points of q, 17 expected")
        slope = detector_slope(read_points(text, "qsweep_detector"))
        q = [point[0] for point in points]
        fit = fit_qsweep(q, [point[1] for point in points], slope)
    except MeasureError as error:
        print(f"qsweep: {error}", file=sys.stderr)
        return 1

    # curve for the model's characterization, charge in coulombs
    with open(folder / "qsweep_curve.txt", "w") as curve:
        curve.write("# q residual_C\n")
        for value, residual in zip(q, fit["residual"]):
            curve.write(f"{value:.6f} {residual:.6e}\n")

    for residual in fit["residual"]:
        print(f"qsweep_residual_fc = {1e15 * residual:.4f}")
    print(f"qsweep_gain = {fit['gain']:.5f}")
    print(f"qsweep_abs_fc = {1e15 * fit['absolute']:.4f}")
    print(f"qsweep_offset_fc = {1e15 * fit['offset']:.4f}")
    print(f"qsweep_detector_fc = {1e15 * slope:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
