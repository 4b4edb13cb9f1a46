import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import model, spice, wiring  # noqa: E402
from meas.table import MeasureError, need, read_values, read_wrdata  # noqa: E402

# The slice's schematic blocks, on which the block decks place the drawn slice's wiring, and the bias
SCHEMATIC = ("slice.spice", "preamp.spice", "dda.spice", "dda_cell.spice", "gain.spice", "gain_cell.spice",
             "trimdac.spice", "latch.spice", "srlatch.spice", "bias.spice")
CENTRE = "INP INN TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT VDDA 0"
TRIMMED = "INP INN TAP4 TAP4 0 0 SIGN B4 B3 B2 B1 B0 MODE VBN VBT OUT VDDA 0"
LATCH_SLICES = {f"xs{k}": f"I{k}P I{k}N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT{k} VDDA 0" for k in range(1, 9)}
RELEASE_SLICES = {f"xs{k}": f"I{k}P I{k}N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT{k} VDDA 0" for k in (1, 2)}
FCLK = 4e8
SPECTRUM_SAMPLES = 1024
SPECTRUM_CYCLES = 511         # coprime with the record, 199.6 MHz at 400 MS/s
TIME_STEP = 20e-12
CONVERTER = ["model/converter_tb.sv", "model/sumflash.sv", "model/comparator.sv", "rtl/offset_search.sv"]
MODES = ((1, "_fast"), (0, "_lp"))


def log(message):
    print(f"model: {message}", file=sys.stderr)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "spice", "benches", "meas", "model", "layout"], cwd=ROOT).returncode
    except (OSError, subprocess.CalledProcessError):
        return "not in a git checkout"
    return head.stdout.strip() + (" with local changes" if dirty else "")


# EXTRACTED SLICE

def extracted_slice(folder, corner):
    """The fast-mode step delays that the drawn slice's own configuration, which extracts it,
    gives at this corner (a step not decided is absent), and the extracted netlist that gave them."""
    out = folder / "slice"
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
    with open(folder / "slice.log", "w") as log_file:
        subprocess.run(["signoff", "sim", "signoff/slice.toml", "delay", "--corner", corner, "--out", str(out)],
                       cwd=ROOT, env=environment, stdout=log_file, stderr=subprocess.STDOUT)
    netlist = out / "netlists" / "slice.spice"
    logs = sorted((out / "spec" / "delay").glob("*/run.log"))
    if not (netlist.is_file() and len(logs) == 1):
        raise MeasureError(f"the slice's delay run left no extracted netlist or no single deck log; see "
                           f"{folder / 'slice.log'} (make slice-gds draws the slice that it extracts)")
    text = netlist.read_text()
    if "extracted" not in text.splitlines()[0].lower():
        raise MeasureError(f"{netlist} is not an extracted netlist")
    steps = {name: value for name, value in read_values(logs[0].read_text()).items() if name in model.DELAY_NAMES}
    return steps, text


# BLOCK BENCHES

def blocks(folder, header, netlist, extracted, vdd):
    """Every block deck, fast and LP where the model needs both, and the parameters fitted to them."""
    files = {"model_cells.spice": netlist}

    def wired(*instances):
        lines, moved = wiring.annotate(extracted, netlist, {name: nets.split() for name, nets in instances})
        return dict(files, **{"model_wiring.spice": "\n".join(lines) + "\n"})

    def run(deck, name, params, deck_files):
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        text = spice.run(ROOT / "benches" / deck, folder / "blocks" / name, header, params, deck_files)
        log(f"{name}: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f} s of CPU")
        return text

    values, offsets = {}, {}
    for mode, suffix in MODES:
        name = f"preamp{suffix}"
        text = run("model_preamp.sp", name, {"mode": mode}, wired(("xs", CENTRE)))
        place = folder / "blocks" / name
        values.update(model.preamp(read_wrdata(place / "preamp_ac.txt"), read_wrdata(place / "preamp_dc.txt"),
                                   read_wrdata(place / "preamp_equalised.txt"), vdd, suffix))
        values["noise" + suffix] = need(read_values(text), "noise_v")[0]

        name = f"trim{suffix}"
        text = run("model_trim.sp", name, {"mode": mode, "t_settle": "20n" if mode else "60n"}, wired(("xs", TRIMMED)))
        place = folder / "blocks" / name
        values.update(model.trim(read_wrdata(place / "trim_dc.txt"), read_wrdata(place / "trim_tran.txt"),
                                 need(read_values(text), "slope")[0], values["stage1_tau" + suffix], suffix))

        name = f"release{suffix}"
        run("model_release.sp", name, {"mode": mode, "t_stop": "5n" if mode else "8.5n"}, wired(*RELEASE_SLICES.items()))
        peak, time = model.release(read_wrdata(folder / "blocks" / name / "release.txt"), vdd)
        values["equaliser_kick" + suffix] = peak
        values["equaliser_kick_time" + suffix] = time

        name = f"offset{suffix}"
        run("model_offset.sp", name, {"mode": mode}, files)
        offsets[suffix] = model.offsets(read_wrdata(folder / "blocks" / name / "offset_dc.txt"))

    run("model_latch.sp", "latch", {}, wired(*LATCH_SLICES.items()))
    latch, clock = model.latch(read_wrdata(folder / "blocks" / "latch" / "latch.txt"), vdd)
    values.update(latch)
    values["time_step"] = TIME_STEP
    return values, offsets, clock


# MODEL RUNS

def compile_model(folder, top, sources):
    target = folder / "model" / f"{top}.vvp"
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", "model", "-s", top, "-o", str(target), *sources],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog could not build {top}: {result.stderr.strip()}")
    return target


def simulate(program, arguments, log_path):
    result = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=ROOT, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model's run failed; see {log_path}")
    return result.stdout


def model_delay(folder, parameters, offsets, clock):
    program = compile_model(folder, "delay_tb", ["model/delay_tb.sv", "model/comparator.sv"])
    text = simulate(program, [f"+model_params={parameters}", f"+offsets={offsets}", f"+fclk={FCLK}",
                              f"+clock_rise={clock['clock_rise']}", f"+clock_fall={clock['clock_fall']}"],
                    folder / "model" / "delay.log")
    return {name: value for name, value in read_values(text).items() if name in model.DELAY_NAMES}


def model_enob(folder, parameters, offsets):
    program = compile_model(folder, "converter_tb", CONVERTER)
    record = folder / "model" / "codes.txt"
    arguments = [f"+model_params={parameters}", f"+offsets={offsets}", "+mode=1", f"+fclk={FCLK}", "+seed=1",
                 "+offset_sigma=0", "+calibrate=0", "+record=sine", f"+samples={SPECTRUM_SAMPLES}",
                 f"+cycles={SPECTRUM_CYCLES}", "+amplitude=0.1", f"+input_step={TIME_STEP}", f"+codes={record}"]
    simulate(program, arguments, folder / "model" / "spectrum.log")
    codes, bubbles = model.read_codes(record, SPECTRUM_SAMPLES)
    return model.enob(codes, SPECTRUM_CYCLES), bubbles


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, ValueError, OSError) as error:
        log(f"the bench's environment is incomplete: {error}")
        return 1
    try:
        extracted_steps, extracted = extracted_slice(folder, corner)
        netlist = cells + "".join((ROOT / "spice" / name).read_text() for name in SCHEMATIC)
        values, offsets, clock = blocks(folder, header, netlist, extracted, vdd)

        note = (f"Model parameters at {corner}, written by benches/model.py from its block benches\n"
                f"(signoff sim signoff/sumflash.toml model --corner {corner}), commit {commit()}")
        parameters = folder / "params.txt"
        model.write_parameters(parameters, values, note)
        quiet = folder / "params_noiseless.txt"
        model.write_parameters(quiet, dict(values, noise_fast=0.0, noise_lp=0.0),
                               note + "\nwith the noise at zero, as the transistor benches' transients have none")

        offset_file = folder / "offsets.txt"
        model.write_parameters(offset_file, {f"offset{k}{suffix}": offset for suffix in ("_fast", "_lp")
                                             for k, offset in enumerate(offsets[suffix])},
                               note.replace("Model parameters", "Comparator offsets at zero trim"))
        delays = model_delay(folder, quiet, offset_file, clock)
        enob, bubbles = model_enob(folder, parameters, offset_file)
    except (MeasureError, OSError) as error:
        log(str(error))
        return 1

    # The row compares the worst of the four steps; the up steps are compared on their own as well.
    lines = [f"model_{name} = {delays[name]:.4f}" for name in model.DELAY_NAMES if name in delays]
    lines += [f"enob = {enob:.4f}", f"bubbles = {bubbles}"]
    for suffix, names in (("", model.DELAY_NAMES), ("_up", model.UP_NAMES)):
        try:
            mine = model.worst_delay(delays, names, "the model")
            drawn = model.worst_delay(extracted_steps, names, "the extracted slice")
        except MeasureError as error:
            log(f"no delay{suffix}_error_pct at {corner}: {error}")
            continue
        lines += [f"model_delay{suffix}_ns = {mine:.4f}", f"extracted_delay{suffix}_ns = {drawn:.4f}",
                  f"delay{suffix}_error_pct = {model.delay_error_pct(mine, drawn):.3f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
