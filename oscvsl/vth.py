"""VTHn of sg13_lv_nmos at the sizes and source voltages of fa_lscvsl_1, by constant current and by maximum gm."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from oscvsl import measure
from oscvsl.characterise import ROOT, CharacteriseError, corner, run_ngspice
from oscvsl.sizing import model_lines

# DEVICES AND CONDITIONS
DEVICES = {"series": (0.5, 0.13), "diode": (0.15, 0.13), "probe": (0.5, 0.13)}   # W and L in um
STUDY_SOURCES_V = (0.3, 0.6, 0.75, 0.9)   # 0.75 V: the `levels` lowest 1 of fa_lscvsl_1, rounded
CORNERS = ("tt", "ss")
PROBE = {"device": "probe", "corner": "tt", "temp": 27.0, "source": 0.0}

# SWEEP
VDS_V = 0.05
STEP_V = 0.001
CURRENT_PER_SQUARE_A = 100e-9
BIAS_TOLERANCE_V = 1e-6     # applied source, drain and gate voltages against the deck's
JOBS = 2
OUT = ROOT / "build" / "vth"


class VthError(RuntimeError):
    pass


# CONDITIONS
def source_voltages(study=STUDY_SOURCES_V):
    """0 V and the study's source voltages, ascending, each with a distinct tag."""
    volts = sorted({0.0, *(float(v) for v in study)})
    if volts[0] < 0:
        raise VthError(f"source voltage {volts[0]:g} V is below VSS")
    tags = [source_tag(v) for v in volts]
    if len(set(tags)) != len(tags):
        raise VthError(f"source voltages {volts} share a tag at 10 mV resolution")
    return volts


def source_tag(volts):
    return f"vs{volts:.2f}".replace(".", "p")


def critical_current(device):
    width, length = device_size(device)
    return CURRENT_PER_SQUARE_A * width / length


def device_size(device):
    if device not in DEVICES:
        raise VthError(f"no device {device!r}; known: {', '.join(DEVICES)}")
    width, length = DEVICES[device]
    if not (width > 0 and length > 0):
        raise VthError(f"device {device} has W {width!r} and L {length!r} um")
    return width, length


# DECK
def deck(device, corner_, sources):
    """One sweep of VGS from 0 to VDD at every source voltage; drain VDS_V above the source, bulk at VSS."""
    width, length = device_size(device)
    vdd = corner_["vdd"]
    lines = [f"* vth of sg13_lv_nmos {device} {width:g}/{length:g} um at {corner_['name']}, "
             f"{corner_['temp']:g} C"]
    lines += model_lines(corner_)
    lines += ["VS s 0 0", "VGS g s 0", f"VDS d s {VDS_V:g}",
              f"XN d g s 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1 m=1",
              ".control", "set filetype=binary"]
    for volts in sources:
        lines += [f"alter VS dc={volts:g}",
                  f"dc VGS 0 {vdd:g} {STEP_V:g}",
                  f"write {source_tag(volts)}.raw v(g) v(s) v(d) i(VDS)"]
    lines += ["quit", ".endc", ".end"]
    return lines


# RAW FILES
def read_sweep(path, source, vdd):
    """VGS and drain current of one sweep, checked against the bias that the deck applies."""
    data = measure.read_raw(path)
    missing = [name for name in ("v(g)", "v(s)", "v(d)", "i(vds)") if name not in data]
    if missing:
        raise VthError(f"{path}: no vector {', '.join(missing)}")
    gate, sourced, drain = data["v(g)"], data["v(s)"], data["v(d)"]
    vgs = gate - sourced
    current = -data["i(vds)"]   # VDS drives the drain, so its branch current is minus the drain current
    for name, vector in (("v(g)", gate), ("v(s)", sourced), ("v(d)", drain), ("i(vds)", current)):
        if not np.isfinite(vector).all():
            raise VthError(f"{path}: {name} holds NaN or infinity")

    # bias
    points = round(vdd / STEP_V) + 1
    if len(vgs) != points:
        raise VthError(f"{path}: {len(vgs)} points, a sweep from 0 to {vdd:g} V in {STEP_V:g} V steps has {points}")
    if np.abs(sourced - source).max() > BIAS_TOLERANCE_V:
        raise VthError(f"{path}: source at {sourced.min():g} to {sourced.max():g} V, expected {source:g} V")
    if np.abs(drain - sourced - VDS_V).max() > BIAS_TOLERANCE_V:
        raise VthError(f"{path}: VDS is not {VDS_V:g} V throughout")
    if abs(vgs[0]) > BIAS_TOLERANCE_V or abs(vgs[-1] - vdd) > BIAS_TOLERANCE_V:
        raise VthError(f"{path}: VGS runs from {vgs[0]:g} to {vgs[-1]:g} V, expected 0 to {vdd:g} V")
    return vgs, current


# METHODS
def ordered(vgs, current):
    """The sweep by ascending VGS, checked for equal lengths, finite values and distinct points."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise VthError(f"VGS has shape {vgs.shape} and ID {current.shape}, expected equal 1-D arrays")
    if vgs.size < 3:
        raise VthError(f"sweep has {vgs.size} points, expected at least 3")
    if not (np.isfinite(vgs).all() and np.isfinite(current).all()):
        raise VthError("sweep holds NaN or infinity")
    order = np.argsort(vgs, kind="stable")
    vgs, current = vgs[order], current[order]
    if not (np.diff(vgs) > 0).all():
        raise VthError("sweep repeats a VGS point")
    return vgs, current


def constant_current(vgs, current, critical):
    """VGS where the drain current first reaches critical, interpolated linearly between sweep points."""
    vgs, current = ordered(vgs, current)
    reached = np.flatnonzero(current >= critical)
    if reached.size == 0:
        raise VthError(f"ID never reaches {critical:.4g} A up to VGS {vgs[-1]:g} V (largest {current.max():.4g} A)")
    k = int(reached[0])
    if k == 0:
        raise VthError(f"ID is {current[0]:.4g} A at the first point, VGS {vgs[0]:g} V, already above {critical:.4g} A")
    share = (critical - current[k - 1]) / (current[k] - current[k - 1])
    return float(vgs[k - 1] + share * (vgs[k] - vgs[k - 1]))


def largest_gm(vgs, current):
    """VGS, ID and gm at the largest gm; a maximum on either end of the sweep fails."""
    vgs, current = ordered(vgs, current)
    gm = np.gradient(current, vgs)
    k = int(np.argmax(gm))
    if k in (0, vgs.size - 1):
        raise VthError(f"largest gm {gm[k]:.4g} S lies at the end of the sweep, VGS {vgs[k]:g} V")
    if gm[k] <= 0:
        raise VthError(f"largest gm is {gm[k]:.4g} S, ID does not rise with VGS")
    return float(vgs[k]), float(current[k]), float(gm[k])


def maximum_gm(vgs, current, vds=VDS_V):
    """The tangent at the largest gm extrapolated to ID = 0, less half of VDS."""
    at, current_at, gm = largest_gm(vgs, current)
    return at - current_at / gm - vds / 2


# RUNS
def run_condition(folder, device, corner_, sources):
    """Both methods at every source voltage of one deck."""
    run_ngspice(folder, deck(device, corner_, sources), [f"{source_tag(v)}.raw" for v in sources])
    critical = critical_current(device)
    results = {}
    for volts in sources:
        raw = Path(folder) / f"{source_tag(volts)}.raw"
        vgs, current = read_sweep(raw, volts, corner_["vdd"])
        try:
            results[volts] = {"cc": constant_current(vgs, current, critical), "gm": maximum_gm(vgs, current)}
        except VthError as error:
            raise VthError(f"{raw}: {error}") from None
    return results


def conditions(devices, out):
    """(names, folder, device, corner, sources) of every deck: each corner and device, and the probe's."""
    sources = source_voltages()
    runs = []
    for corner_name in CORNERS:
        corner_ = corner(corner_name)
        for device in devices:
            names = {v: (f"vth_cc_{device}_{corner_name}_{source_tag(v)}",
                         f"vth_gm_{device}_{corner_name}_{source_tag(v)}") for v in sources}
            runs.append((names, Path(out) / f"{corner_name}_{device}", device, corner_, sources))
    if PROBE["device"] in devices:
        probe = dict(corner(PROBE["corner"]), temp=PROBE["temp"])
        tag = f"{PROBE['corner']}{PROBE['temp']:g}"
        names = {PROBE["source"]: (f"vth_probe_cc_{tag}", f"vth_probe_gm_{tag}")}
        runs.append((names, Path(out) / f"probe_{tag}", PROBE["device"], probe, [PROBE["source"]]))
    return runs


def figures(devices=tuple(DEVICES), out=OUT, jobs=JOBS):
    """Every figure by name in volts, or VthError listing every condition that failed."""
    runs = conditions(devices, out)
    with ThreadPoolExecutor(jobs) as pool:
        pending = [(names, pool.submit(run_condition, folder, device, corner_, sources))
                   for names, folder, device, corner_, sources in runs]
    values, failures = {}, []
    for names, result in pending:
        try:
            found = result.result()
        except (VthError, CharacteriseError, measure.MeasureError, OSError) as error:
            failures.append(str(error))
            continue
        for volts, (cc_name, gm_name) in names.items():
            values[cc_name] = found[volts]["cc"]
            values[gm_name] = found[volts]["gm"]
    if failures:
        raise VthError("\n".join(failures))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), help="a subset of the device list")
    parser.add_argument("--jobs", type=int, default=JOBS, help="decks at once, one ngspice thread each")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        for device in args.devices:
            device_size(device)
        if args.jobs < 1:
            raise VthError(f"--jobs is {args.jobs}, expected at least 1")
        values = figures(args.devices, args.out, args.jobs)
    except (VthError, CharacteriseError, OSError, ValueError) as error:
        parser.exit(1, f"{parser.prog}: {error}\n")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    print(f"vth: {len(values)} figures in {time.monotonic() - began:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
