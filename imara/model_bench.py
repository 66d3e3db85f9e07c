"""Sign-off benches of the behavioural model: INL from block runs, and agreement with the whole circuit.

python -m imara.model_bench inl      block runs at the corner, then the model's INL over each range
python -m imara.model_bench agree    block runs and six whole-circuit records side by side, then the model beside them
"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, blocks, measure, model, parameters, whole
from .units import parse_si
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
# 10, 17 and 25 % of I_B in each range
AGREEMENT_POINTS = {"low": ("4n", "6.8n", "10n"), "high": ("40n", "68n", "100n")}
DECKS = {"low": ROOT / "benches" / "gain_low.sp", "high": ROOT / "benches" / "gain_high.sp"}


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise parameters.ParameterError(f"{missing} is not set; this command runs under signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise parameters.ParameterError(f"{path} is missing")
    if "_mismatch" in header.read_text():
        raise parameters.ParameterError("the model's benches take the corner's nominal devices, not mismatch samples")
    return folder, header, netlist


def parameters_of_corner(folder, header, netlist):
    """Block runs in folder/blocks, and the parameter file they give."""
    found = blocks.run(folder / "blocks", header, netlist, root=whole.shared_root())
    written = found.write(folder / "model.toml", "python -m imara.blocks (sign-off bench of the model at this corner)")
    print(f"parameters written to {written}", flush=True)
    return found


def inl(folder, header, netlist):
    found = parameters_of_corner(folder, header, netlist)
    for range_name in ("low", "high"):
        started = time.monotonic()
        figure, points = model.Converter(found, range_name).inl_pct()
        worst = max(points, key=lambda point: abs(point[2]))
        print(f"{range_name} range: INL {figure:.4f} % of full scale, largest at {worst[0] * 1e9:.3g} nA "
              f"({worst[2]:+.2f} counts of {points[-1][1]} at full scale, 2^14-clock gates), {time.monotonic() - started:.1f} s", flush=True)
        print(f"inl_{range_name}_pct = {figure:.5f}")
    return 0


def whole_records(folder, header, netlist, range_name):
    """Whole-circuit records at the agreement points of one range, side by side; f_out of each."""
    folder.mkdir(parents=True, exist_ok=True)
    text = whole.signoff_deck(DECKS[range_name], header, netlist)
    names = AGREEMENT_POINTS[range_name]
    failures = whole.shared_points(folder, text, names)
    if failures:
        raise parameters.ParameterError(f"{range_name} range: " + "; ".join(failures))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    setting = bench.RANGES[range_name]
    return {name: bench.analyse(bench.wave_file(folder, name), parse_si(name), vdd, **setting)["freq_hz"] for name in names}


def agree(folder, header, netlist):
    # run six whole-circuit records and the block runs, each on its own thread
    print(f"simulating the blocks and whole-circuit records at {', '.join(AGREEMENT_POINTS['low'] + AGREEMENT_POINTS['high'])} "
          f"in {folder}", flush=True)
    started = time.monotonic()
    with ThreadPoolExecutor(3) as pool:
        records = {name: pool.submit(whole_records, folder / f"whole_{name}", header, netlist, name) for name in AGREEMENT_POINTS}
        found = pool.submit(parameters_of_corner, folder, header, netlist).result()
        circuit = {name: result.result() for name, result in records.items()}
    print(f"simulations done in {(time.monotonic() - started) / 60:.1f} min", flush=True)

    # step the model at the same currents, by the same record definition
    for range_name, names in AGREEMENT_POINTS.items():
        converter = model.Converter(found, range_name)
        errors = []
        for name in names:
            predicted = converter.record_frequency(parse_si(name))
            measured = circuit[range_name][name]
            errors.append(measure.error_pct(predicted, measured))
            print(f"{range_name} range, {name}A: model {predicted:.6g} Hz, whole circuit {measured:.6g} Hz, "
                  f"model error {errors[-1]:+.3f} %", flush=True)
        print(f"worst_{range_name}_pct = {abs(model.largest_error(errors)):.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.model_bench", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("inl", "agree"))
    options = parser.parse_args(argv)
    try:
        folder, header, netlist = environment()
        folder.mkdir(parents=True, exist_ok=True)
        return inl(folder, header, netlist) if options.kind == "inl" else agree(folder, header, netlist)
    except (parameters.ParameterError, model.ModelError, measure.MeasureError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
