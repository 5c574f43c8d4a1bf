#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   DCO phase noise estimate at the lock point
# ---------------------------------------------------------------------------
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare import phase_noise  # noqa: E402

TARGET_HZ = 5.0e9


def lock_point(folder):
    """Coarse, medium and fine codes nearest the target, from the DCO bench's code search."""
    work = folder / "codes"
    work.mkdir(exist_ok=True)
    with open(work / "run.log", "w") as log:
        done = subprocess.run([sys.executable, str(ROOT / "benches/dco/run.py"), "--find", f"{TARGET_HZ:.6e}",
                               "--out", "dco_codes.json"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    output = work / "dco_codes.json"
    if done.returncode != 0 or not output.exists():
        raise phase_noise.NoiseError(f"code search failed; see {work / 'run.log'}")
    found = json.loads(output.read_text())
    return found["coarse"], found["medium"], found["fine"]


def plot(path, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.8, 3.6), dpi=90)
    for node in phase_noise.RING_NODES:
        samples = [sample for sample in result["isf_samples"] if sample["node"] == node]
        left.plot([s["phase_cycles"] for s in samples], [s["isf"] for s in samples], "o", markersize=3, label=node)
    phases = np.linspace(0, 1, 201)
    shape = result["isf_fourier"]
    mean = shape["mean"] + sum(a * np.cos(2 * np.pi * h * phases) + b * np.sin(2 * np.pi * h * phases)
                               for h, (a, b) in enumerate(zip(shape["cosines"], shape["sines"]), start=1))
    left.plot(phases, mean, "k-", linewidth=0.8, label="fit")
    left.axhline(0, color="grey", linewidth=0.6)
    left.set_xlabel("phase from the node's rising edge (cycles)")
    left.set_ylabel("ISF")
    left.legend(fontsize=7, ncol=3)
    left.grid(True, linewidth=0.3)

    offsets = np.logspace(3, 8, 51)
    right.semilogx(offsets, phase_noise.phase_noise_dbc_hz(result, offsets), label="total")
    right.semilogx(offsets, 10 * np.log10(result["thermal_coefficient_hz"] / offsets ** 2), "--", linewidth=0.8,
                   label="thermal, 1/f^2")
    right.semilogx(offsets, 10 * np.log10(result["flicker_coefficient_hz2"] / offsets ** 3), ":", linewidth=0.8,
                   label="flicker, 1/f^3")
    right.legend(fontsize=7)
    right.set_xlabel("offset (Hz)")
    right.set_ylabel("L(f) (dBc/Hz)")
    right.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"DCO at {result['frequency_hz'] / 1e9:.3f} GHz, estimate from kicks and .noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="DCO phase noise from the ISF and .noise")
    parser.add_argument("--codes", type=int, nargs=3, metavar=("COARSE", "MEDIUM", "FINE"),
                        help="DCO codes; by default the code search of the DCO bench finds them")
    args = parser.parse_args()
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise phase_noise.NoiseError("environment lacks SIGNOFF_DIR")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        codes = tuple(args.codes) if args.codes else lock_point(folder)
        result = phase_noise.characterise(folder / "phase_noise", dict(os.environ), codes)
        buffer = phase_noise.reference_buffer_jitter(folder / "reference_buffer", dict(os.environ))
    except (phase_noise.NoiseError, ValueError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)

    (folder / "phase_noise.json").write_text(json.dumps(result | {"reference_buffer": buffer}, indent=2) + "\n")
    plot(folder / "phase_noise.png", result)
    figures = [
        ("coarse", codes[0]),
        ("medium", codes[1]),
        ("fine", codes[2]),
        ("frequency_ghz", result["frequency_hz"] / 1e9),
        ("thermal_dbc_at_1mhz", result["thermal_dbc_at_1mhz"]),
        ("dbc_at_1mhz", result["dbc_at_1mhz"]),
        ("flicker_corner_khz", result["flicker_corner_hz"] / 1e3),
        ("period_jitter_fs", result["period_jitter_fs"]),
        ("isf_rms", result["isf_rms"]),
        ("isf_dc", result["isf_dc"]),
        ("isf_residual_rms", result["isf_residual_rms"]),
        ("characterise_cpu_s", result["cpu_s"]),
    ]
    figures += [(f"l_dbc_hz_{offset:.0e}".replace("+0", "").replace("+", ""), level) for offset, level in result["table"]]
    figures += [
        ("refbuf_white_jitter_fs", buffer["refbuf_white_jitter_fs"]),
        ("refbuf_flicker_jitter_fs", buffer["refbuf_flicker_jitter_fs"]),
        ("refbuf_jitter_fs", buffer["refbuf_jitter_fs"]),
        ("refbuf_cpu_s", buffer["cpu_s"]),
        ("cpu_s", phase_noise.cpu_seconds()),
    ]
    print("# estimate from kicks and .noise: ngspice has no periodic noise analysis and its devices are silent in transient")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
