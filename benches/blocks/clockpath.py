# ---------------------------------------------------------------------------
# clockpath.py   Shared set-up for the clock path block benches
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blare.waveform import read_wrdata  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT_NETLIST = PDK / "netlist" / "asap7sc7p5t_28_R.sp"
KIT_CELLS = ("INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")

CORNERS = {
    "typical": dict(process="TT", vdd=0.70, temp=25, scale=1.0),
    "slow": dict(process="SS", vdd=0.665, temp=125, scale=1.2),
    "fast": dict(process="FF", vdd=0.735, temp=-40, scale=0.8),
}

END_MARK = "clock path bench complete"

# Extra options for a run that stopped on a short time step, tried in turn
RETRY_OPTIONS = (None, "reltol=5e-4", "trtol=3", "gmin=1e-13")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

def kit_cells():
    """The kit cells the benches load with, device cards renamed for OSDI."""
    if not KIT_NETLIST.is_file():
        raise BenchError(f"kit netlist {KIT_NETLIST} is missing")
    wanted = set(KIT_CELLS) | {f"PM_{cell}" for cell in KIT_CELLS}
    lines, keep = [], False
    for line in KIT_NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1] in wanted or words[1].split("%")[0] in wanted
        if keep:
            if words and words[0][0] in "Mm":
                card = ["N" + words[0]] + [w for w in words[1:] if not w.upper().startswith("W=")]
                line = " ".join(card)
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    missing = [cell for cell in KIT_CELLS if not any(re.match(rf"\.subckt {cell}\b", text) for text in lines)]
    if missing:
        raise BenchError(f"kit netlist lacks {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def local_environment(bench, corner, vdd, temp, scale, wires, cells):
    """Header and netlist for a run outside signoff, in build/blocks/BENCH/."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    setting = dict(CORNERS[corner])
    if vdd is not None:
        setting["vdd"] = vdd
    if temp is not None:
        setting["temp"] = temp
    if scale is not None:
        setting["scale"] = scale
    tag = f"{corner}_{setting['vdd']:g}V_{setting['temp']:g}C_{setting['scale']:g}"
    folder = ROOT / "build" / "blocks" / bench / tag
    folder.mkdir(parents=True, exist_ok=True)

    models = PDK / "models" / "ngspice" / f"7nm_{setting['process']}.pm"
    header = folder / "header.spice"
    header.write_text(
        f"* {tag}\n.include {models}\n.temp {setting['temp']}\n.param vdd={setting['vdd']}\n"
        f".param res_scale={setting['scale']}\n.param cap_scale={setting['scale']}\n"
    )

    leaves = ROOT / "build" / "netlist" / wires
    includes = []
    for cell in cells:
        path = leaves / f"{cell}.sp"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make netlist first")
        includes.append(f".include {path}")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(includes) + "\n" + kit_cells())

    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {PDK / 'models' / 'osdi' / 'bsimcmg.osdi'}\n"
    )
    return dict(header=header, netlist=netlist, vdd=setting["vdd"], corner=tag, folder=folder)


def environment(bench, cells, description, options=None):
    """Settings from signoff's variables, or from --corner for a run by hand."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="run by hand at typical, slow or fast")
    parser.add_argument("--vdd", type=float, help="supply override for a crossing run")
    parser.add_argument("--temp", type=float, help="temperature override for a crossing run")
    parser.add_argument("--scale", type=float, help="resistor and capacitor scale override")
    parser.add_argument("--wires", default="single", choices=["single", "double"])
    for option, settings in (options or {}).items():
        parser.add_argument(option, **settings)
    args = parser.parse_args()
    env = dict(args=args)
    if args.corner:
        env.update(local_environment(bench, args.corner, args.vdd, args.temp, args.scale, args.wires, cells))
        return env

    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)} (or give --corner)")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    env.update(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
               vdd=vdd, corner=os.environ.get("SIGNOFF_CORNER", ""), folder=folder)
    return env


def leaf_folder(netlist):
    """Folder of the leaf cells, from the first .include of the netlist."""
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match:
            return (Path(netlist).parent / match[1]).parent
    raise BenchError(f"{netlist} includes no leaf cell netlist")


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        mark = f"@{key}@"
        if mark not in text:
            raise BenchError(f"{Path(template).name} lacks {mark}")
        text = text.replace(mark, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{Path(template).name} leaves {', '.join(sorted(set(left)))} unfilled")
    return text


def run(env, name, text):
    """Run one deck in the bench folder and return its log.

    A run that ngspice abandons on a too small time step is repeated with a
    tighter tolerance. These aborts come and go with femtosecond shifts of a
    source edge, so they are numerical, and a circuit fault still shows in
    the figures.
    """
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for attempt, option in enumerate(RETRY_OPTIONS):
        lines = text.splitlines()
        if option:
            first = next((k for k, line in enumerate(lines) if line.lower().startswith(".options")), None)
            if first is None:
                raise BenchError(f"{deck.name} has no .options line to extend")
            lines.insert(first + 1, f".options {option}")
        deck.write_text("\n".join(lines) + "\n")
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        output = log.read_text(errors="replace")
        if "Timestep too small" not in output:
            break
        print(f"note: {deck.name} stopped on a short time step, attempt {attempt + 1}", file=sys.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    if END_MARK not in output:
        raise BenchError(f"{deck.name} did not reach its end; see {log}")
    if re.search(r"^\s*(Error|ERROR)\b", output, re.M):
        raise BenchError(f"{deck.name} reported an error; see {log}")
    return output


def waves(env, name, vectors):
    return read_wrdata(env["folder"] / f"{name}.txt", vectors)


def measures(output, names):
    """Values of .meas results printed in the log; a missing one fails."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", output, re.M | re.I)
        if not match:
            raise BenchError(f"measure {name} is missing from the log")
        try:
            values[name] = float(match[1])
        except ValueError:
            raise BenchError(f"measure {name} is not a number: {match[1]!r}") from None
    return values


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(bench):
    try:
        bench()
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
