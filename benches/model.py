#!/usr/bin/env python3
"""Model bench: the blocks characterized at the corner, then the loop model and the noise budget."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def run(command, folder):
    """One step of the bench; its figures pass through, and its own log stays in the run folder."""
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    name = Path(command[1]).stem
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[1:2])} exited with {done.returncode}")
    return done.stdout


def worst_seeds(text):
    """Channel and seed of the worst cancellation run, from the model's own lines."""
    seeds = {}
    for line in text.splitlines():
        if line.startswith("cancel_worst_seed_"):
            name, _, value = line.partition("=")
            channel = name.strip()[len("cancel_worst_seed_"):].replace("p", ".")
            seeds[channel] = int(float(value))
    if not seeds:
        raise BenchError("the model printed no worst cancellation seed")
    return seeds


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = folder / "model_params.txt"

    run([sys.executable, "benches/characterize.py"], folder)
    if not params.is_file():
        raise BenchError(f"the characterization wrote no {params.name}")

    text = run([sys.executable, "model/run.py", "--params", str(params), "--out", str(folder / "model")], folder)

    # quantization noise of the worst seed after trim, with the device noise
    records = []
    for channel, seed in worst_seeds(text).items():
        record = folder / "model" / f"on_{channel}_{seed}.txt"
        if not record.is_file():
            raise BenchError(f"{record} is missing")
        records += ["--record", f"{channel}={record}"]
    run([sys.executable, "model/noise.py", str(params), "--jitter-only", *records], folder)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"model bench failed: {error}")
