"""Parameters of the channel's real-number model from block runs, its codes in Icarus, and the transistor codes."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from conversion import replay  # noqa: E402
from figures import FigureError, read_figures  # noqa: E402
from offset import offset  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
PARAMS = "needle_pixel_params.svh"
CELLS = ("comparator", "reset_switch", "bias_mirror", "level_shifter")

# delay table, V/us; the slowest and 0.5 V/us also give the offset, as in the offset bench
SLOPES = (0.1, 0.2, 0.5, 1.0, 2.0, 4.0, 8.0)
OFFSET_SLOPES = (0.1, 0.5)
RAMP_NAMES = ("slope", "tabove", "tzero", "tdec")
T0_US = 2.0
RESET_US = 1.0
SECOND_RESET_US = 11.0
WINDOW_US = 1.5
BELOW = 0.1
VREF_NOMINAL = 1.5

# the transfer bench's photocurrents at 110 fF and 1.8 V of swing, codes 240 down to 16
TRANSFER_CURRENTS = (26.6e-9, 34.8e-9, 50.3e-9, 90.6e-9, 455e-9)
PIXELS = ("1", "2", "3", "4", "5")
CALIBRATION_CURRENT = 60e-9

DECK_MINUTES = 15
# integration method and step ceiling of each attempt at a deck
ATTEMPTS = (("gear", "5n"), ("trap", "5n"), ("gear", "3n"))
TRANSFER_ATTEMPTS = (("gear", "1n"), ("trap", "5n"), ("gear", "3n"))
TIMESTEP = re.compile(r"Timestep too small|simulation\(s\) aborted")
PARAMS_LINE = re.compile(r"^localparam (real|int) ([A-Z][A-Z0-9_]*) = (\S+);(\s+// .*)?$")
MODEL_LINE = re.compile(r"^(model_code_\d|model_decision_\d_ns|model_power_uw) = (\S+)$")
FINISH_LINE = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(\w+\)$")
LOG_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                       r"failed!|no such command|Unable to open|^Undefined parameter|Too (few|many) parameters",
                       re.I | re.M)


class ModelError(FigureError):
    pass


# ngspice runs of this process, stopped when another run fails
RUNNING = set()
RETRIES = {}


def stop_running():
    for process in list(RUNNING):
        process.kill()


# corner and files handed over by signoff

class Corner:
    def __init__(self, environment):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.folder = environment["SIGNOFF_DIR"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set; run this bench through signoff")
        except ValueError:
            raise ModelError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise ModelError(f"{path} is missing")
        self.userinit = environment.get("SPICE_USERINIT_DIR")


# decks

def deck_head(title, corner, parts):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {os.path.join(ROOT, part)}" for part in parts]
    return "\n".join(lines) + "\n"


def ramp_deck(corner, slope):
    """Comparator and level shifter on one ramp of inp from vdd through vref, the first after reset."""
    # every ramp starts from the operating point in reset and falls from vdd as rst_b rises, as pd
    # does in the first frame of the transfer, because the delay at one slope moved by several ns
    # with the level that the ramp started from and with the frames before it
    end = T0_US + (corner.vdd - VREF_NOMINAL) / slope + WINDOW_US
    text = deck_head(f"decision delay on a {slope} V/us ramp", corner, ["benches/reference.spice"])
    text += f"""
vanalog vdda 0 {{vdd}}
vmirror vdda_mirror 0 {{vdd}}
vshifter vdd_shifter 0 {{vdd_logic}}
vbench vbench 0 {{vdd_logic}}

iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror
xreference inn 0 vref_source

* 1 kohm rsil on rst_b and on inp, the row driver's and a stiff source's impedance
vrst_b rst_b_source 0 pwl(0 0 {T0_US}u 0 {T0_US + 0.001}u {{vdd}})
xrst_b rst_b_source rst_b 0 rsil w=0.5u l=71u
vinp inp_source 0 pwl(0 {{vdd}} {T0_US}u {{vdd}} {{{T0_US}e-6+(vdd-vref_level+{BELOW})/{slope}e6}} {{vref_level-{BELOW}}})
xinp inp_source inp 0 rsil w=0.5u l=71u

xcomparator inp inn out en_b vbp rst_b vdda 0 comparator
xshifter out dec vdd_shifter 0 level_shifter
xload gate_out dec vbench vbench 0 sg13g2_and2_1

.csparam half_logic={{vdd_logic/2}}
.csparam ramp_slope={slope}e6
.save v(inp) v(inn) v(dec)
.option method={{method}}
.tran 1n {end:.6f}u 0 {{step}}

.control
run
let difference = v(inp) - v(inn)
meas tran tabove when difference=0.1 fall=1 from={T0_US}u
meas tran tzero when difference=0 fall=1 from={T0_US}u
meas tran tdec when v(dec)=$&half_logic rise=1 from={T0_US}u
let slope = $&ramp_slope
print {' '.join(RAMP_NAMES)} > {{result}}
.endc
.end
"""
    return text, RAMP_NAMES


def pixel_deck(corner):
    """One pixel on its photodiode as the transfer bench's calibration pixel, with a second reset."""
    text = deck_head("pixel reset level, capacitance and currents", corner,
                     ["spice/pixel.spice", "benches/photodiode.spice", "benches/reference.spice", "benches/frame.spice"])
    text += f"""
vpixel vdda_pixel 0 {{vdd}}
vmirror vdda_mirror 0 {{vdd}}
vlogic vdd_pixel_logic 0 {{vdd_logic}}
vbench vbench 0 {{vdd_logic}}
xreference vref 0 vref_source

iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror
xdrivers clk rst_n rst_b vdda_pixel vbench 0 frame_drivers

xpixel pd rst_b vref vbp dec vdda_pixel vdd_pixel_logic 0 pixel
xdiode pd 0 photodiode iph={CALIBRATION_CURRENT}
xload gate dec vbench vbench 0 sg13g2_and2_1

.csparam half_logic={{vdd_logic/2}}
.csparam vref_level={{vref_level}}
.csparam iph_calibration={CALIBRATION_CURRENT}
.save v(clk) v(pd) v(dec) i(vpixel) i(vmirror)
.option method={{method}}
.tran 1n 12.5u 0 {{step}}

.control
run
meas tran t0 when v(clk)=$&half_logic fall=64
meas tran vrst find v(pd) at=t0
meas tran tcross when v(pd)=$&vref_level fall=1 from=t0
meas tran tdec when v(dec)=$&half_logic rise=1 from=t0

* supply currents: armed while integrating, steady in reset, decided, and the reference branch
let armed_from = t0 + 0.1u
let armed_to = tcross - 0.1u
meas tran iarmed avg i(vpixel) from=$&armed_from to=$&armed_to
meas tran ireset avg i(vpixel) from=1u to=1.9u
let decided_from = tdec + 1u
meas tran idecided avg i(vpixel) from=$&decided_from to=10.9u
meas tran ireference avg i(vmirror) from=0.5u to=10.9u

* the second reset, from the clamped level
meas tran vclamp find v(pd) at={SECOND_RESET_US - 0.05}u
meas tran qreset integ i(vpixel) from={SECOND_RESET_US}u to={SECOND_RESET_US + RESET_US}u
let level_recovered = vrst - 0.1 * (vrst - vclamp)
meas tran trecovered when v(pd)=$&level_recovered rise=1 from={SECOND_RESET_US}u

let vref = $&vref_level
let iph_cal = $&iph_calibration
print vref iph_cal t0 vrst tcross tdec iarmed ireset idecided ireference vclamp qreset trecovered > {{result}}
.endc
.end
"""
    names = ("vref", "iph_cal", "t0", "vrst", "tcross", "tdec", "iarmed", "ireset", "idecided",
             "ireference", "vclamp", "qreset", "trecovered")
    return text, names


def transfer_deck(corner):
    """Five pixels at the transfer bench's photocurrents on one frame, decisions and currents printed."""
    text = deck_head("five pixels converting on one frame", corner,
                     ["spice/pixel.spice", "benches/photodiode.spice", "benches/reference.spice", "benches/frame.spice"])
    text += f"""
.param swing={{vdd-vref_level}} scale={{c_pixel/110f*swing/1.8}}

vpixel vdda_pixel 0 {{vdd}}
vmirror vdda_mirror 0 {{vdd}}
vlogic vdd_pixel_logic 0 {{vdd_logic}}
vbench vbench 0 {{vdd_logic}}
xreference vref 0 vref_source

iref vdda_mirror iref 50n
xmirror iref vbp vdda_mirror 0 bias_mirror
xdrivers clk rst_n rst_b vdda_pixel vbench 0 frame_drivers
"""
    for suffix, current in zip(PIXELS, TRANSFER_CURRENTS):
        text += f"""
xpixel{suffix} pd{suffix} rst_b vref vbp dec{suffix} vdda_pixel vdd_pixel_logic 0 pixel
xdiode{suffix} pd{suffix} 0 photodiode iph={{{current}*scale}}
xload{suffix} gate{suffix} dec{suffix} vbench vbench 0 sg13g2_and2_1
.csparam current_{suffix}={{{current}*scale}}
"""
    saved = " ".join(f"v(pd{suffix}) v(dec{suffix})" for suffix in PIXELS)
    text += f"""
.csparam half_logic={{vdd_logic/2}}
.csparam vref_level={{vref_level}}
.save v(clk) {saved}

* Breakpoints every 250 ns pace the step, as in the column and transfer benches, because with a
* free step the reference's rsil stopped runs with a time step too small as a pixel decided.
vpacing pacing 0 pulse(0 1 15.525n 0.2n 0.2n 15.425n 250n)
rpacing pacing 0 1meg
.option method={{method}}
.tran 1n 10u 0 {{step}}

.control
run
meas tran t0 when v(clk)=$&half_logic fall=64
"""
    names = ["t0"]
    for suffix in PIXELS:
        text += f"meas tran tcross_{suffix} when v(pd{suffix})=$&vref_level fall=1 from=t0\n"
        text += f"meas tran tdec_{suffix} when v(dec{suffix})=$&half_logic rise=1 from=t0\n"
        text += f"let iph_{suffix} = $&current_{suffix}\n"
        names += [f"tcross_{suffix}", f"tdec_{suffix}", f"iph_{suffix}"]
    text += f"print {' '.join(names)} > {{result}}\n.endc\n.end\n"
    return text, names


def userinit(corner):
    # signoff hands its start-up file to the command; a run outside it gets its own
    if corner.userinit:
        return corner.userinit
    folder = os.path.join(corner.folder, "spiceinit")
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, name)}" for name in sorted(os.listdir(kit)) if name.endswith(".osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return folder


def log_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


def simulate(corner, name, deck, attempts=ATTEMPTS):
    """Run one deck in the corner's folder and return the figures that it printed to NAME.txt."""
    text, names = deck
    result = f"{name}.txt"
    # SG13G2's hv MOS can stop a run with a time step too small at vref or iref under one method
    # and step ceiling and not under another, so such a run is repeated with the next
    for attempt, (method, step) in enumerate(attempts):
        path = os.path.join(corner.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text.replace("{method}", method).replace("{step}", step).replace("{result}", result))
        if os.path.exists(os.path.join(corner.folder, result)):
            os.remove(os.path.join(corner.folder, result))
        log = os.path.join(corner.folder, f"{name}.log")
        errors = run_ngspice(corner, path, log)
        if not errors:
            if attempt:
                print(f"model: {name} ran with method {method} and a {step}s step ceiling", file=sys.stderr)
            RETRIES[name] = attempt
            return read_figures(os.path.join(corner.folder, result), names)
        if not any(TIMESTEP.search(line) for line in errors) or attempt == len(attempts) - 1:
            raise ModelError(f"{name} deck failed: {errors[0]}; see {log}")
        os.replace(log, os.path.join(corner.folder, f"{name}.{method}_{step}.log"))


def run_ngspice(corner, path, log):
    """Error lines of one ngspice run, or its exit code as an error."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=userinit(corner), OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", path], cwd=corner.folder, env=environment, stdout=handle,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise ModelError(f"cannot run ngspice: {error}")
        RUNNING.add(process)
        try:
            returncode = process.wait(timeout=DECK_MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise ModelError(f"{os.path.basename(path)} timed out after {DECK_MINUTES} minutes")
        finally:
            RUNNING.discard(process)
    with open(log, errors="replace") as handle:
        errors = log_errors(handle.read())
    if returncode != 0 and not errors:
        errors = [f"exit code {returncode}"]
    return errors


# block figures

def delay_table(ramps, offset_slopes=OFFSET_SLOPES):
    """Offset (V) and [(slope V/us, t_d s)] from the ramp runs, t_d counted from inp crossing vref + offset."""
    measured = []
    for figures in ramps:
        nominal, above, zero, decision = (figures[name] for name in ("slope", "tabove", "tzero", "tdec"))
        if not above < zero < decision:
            raise ModelError(f"ramp at {nominal * 1e-6:.3g} V/us: decision does not follow the crossing")
        slope = 0.1 / (zero - above)
        if abs(slope / nominal - 1) > 0.1:
            raise ModelError(f"ramp fell at {slope * 1e-6:.3g} V/us, not {nominal * 1e-6:.3g} V/us")
        measured.append((nominal, slope, decision - zero))

    # inp - inn at the decision, extrapolated to zero slope
    def level(nominal):
        found = [(slope, -slope * delay) for ramp, slope, delay in measured if math.isclose(ramp, nominal * 1e6)]
        if len(found) != 1:
            raise ModelError(f"no single ramp at {nominal} V/us for the offset")
        return found[0]

    vos = offset(*level(offset_slopes[0]), *level(offset_slopes[1]))
    table = sorted((slope * 1e-6, delay + vos / slope) for nominal, slope, delay in measured)
    if any(second[0] <= first[0] * 1.01 for first, second in zip(table, table[1:])):
        raise ModelError("delay table slopes are not distinct")
    if any(delay <= 0 for slope, delay in table):
        raise ModelError("a decision came before the threshold crossing")
    return vos, table


def pixel_figures(figures):
    """Reset level, capacitance, clamp, reset charge and supply currents of one pixel."""
    vref = figures["vref"]
    swing = figures["vrst"] - vref
    integration = figures["tcross"] - figures["t0"]
    if swing <= 0 or integration <= 0 or figures["iph_cal"] <= 0:
        raise ModelError("calibration pixel does not fall from its reset level to vref")
    if figures["tdec"] <= figures["tcross"]:
        raise ModelError("calibration pixel decided before pd crossed vref")
    c_pd = figures["iph_cal"] * integration / swing
    recovery = figures["vrst"] - figures["vclamp"]
    if recovery <= 0:
        raise ModelError("pd is not below its reset level before the second reset")
    # charge of the second reset above the steady current in reset; currents into the rail are negative
    recharge = -(figures["qreset"] - figures["ireset"] * RESET_US * 1e-6)
    recovered = figures["trecovered"] - SECOND_RESET_US * 1e-6
    if recharge <= 0 or recovered <= 0:
        raise ModelError("the second reset drew no recharge")
    currents = {name: -figures[key] for name, key in
                (("armed", "iarmed"), ("decided", "idecided"), ("reference", "ireference"))}
    if currents["armed"] <= 0 or currents["reference"] <= 0:
        raise ModelError("armed or reference current is not drawn from the rail")
    return {"vref": vref, "v_rst": figures["vrst"], "c_pd": c_pd, "v_clamp": figures["vclamp"],
            "c_reset": recharge / recovery, "reset_ns": max(1.0, recovered * 1e9), **currents}


def parameters(vdda, vos, table, pixel):
    """The model's parameters, in the order and units of the include file."""
    values = [("VDDA", vdda, "V"), ("VREF", pixel["vref"], "V"), ("OFFSET", vos, "V"),
              ("V_RST", pixel["v_rst"], "V"), ("C_PD", pixel["c_pd"], "F"), ("V_CLAMP", pixel["v_clamp"], "V"),
              ("C_RESET", pixel["c_reset"], "F"), ("RESET_NS", pixel["reset_ns"], "ns"),
              ("I_ARMED", pixel["armed"], "A"), ("I_DECIDED", pixel["decided"], "A"),
              ("I_REFERENCE", pixel["reference"], "A"), ("DELAY_POINTS", len(table), None)]
    for index, (slope, delay) in enumerate(table):
        values += [(f"DELAY_SLOPE_{index}", slope, "V/us"), (f"DELAY_{index}", delay * 1e9, "ns")]
    return values


def params_text(values, corner):
    lines = [f"// generated by benches/model.py from the block runs at {corner}; make model-params regenerates it"]
    for name, value, unit in values:
        if unit is None:
            lines.append(f"localparam int {name} = {int(value)};")
        else:
            lines.append(f"localparam real {name} = {value:.9g};  // {unit}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """{name: value} of an include file written by params_text."""
    try:
        with open(path) as handle:
            return read_params_text(handle.read(), path)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")


def read_params_text(text, path="include file"):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("// generated by benches/model.py"):
        raise ModelError(f"{path}: not written by benches/model.py")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        match = PARAMS_LINE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: unparsed line: {line!r}")
        kind, name, literal = match[1], match[2], match[3]
        try:
            value = int(literal) if kind == "int" else float(literal)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {literal!r}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        values[name] = value
    points = values.get("DELAY_POINTS")
    if points is None or points < 1 or f"DELAY_{points - 1}" not in values:
        raise ModelError(f"{path}: delay table missing or short")
    return values


def crossing_delay(vos, slope, delay):
    """Decision time (s) after inp crosses vref itself, at a slope in V/us, for t_d counted from vref + vos."""
    return delay - vos / (slope * 1e6)


def slowest_delay_ns(values):
    """Decision time after the crossing of vref at the table's slowest slope, as the bench prints delay_ns."""
    points = values["DELAY_POINTS"]
    slowest = min(range(points), key=lambda index: values[f"DELAY_SLOPE_{index}"])
    return crossing_delay(values["OFFSET"], values[f"DELAY_SLOPE_{slowest}"], values[f"DELAY_{slowest}"] * 1e-9) * 1e9


# model in icarus

def model_codes(corner, currents):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog is not installed")
    image = os.path.join(corner.folder, "model_transfer.vvp")
    sources = [os.path.join(ROOT, "model", "needle_pixel.sv"), os.path.join(ROOT, "rtl", "counter.sv"),
               os.path.join(BENCHES, "model_transfer.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-I", corner.folder, "-s", "model_transfer", "-o", image, *sources],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0 or build.stdout.strip() or build.stderr.strip():
        raise ModelError(f"iverilog failed: {build.stdout}{build.stderr}")
    arguments = [f"+iph{suffix}={currents[suffix]:.9e}" for suffix in PIXELS]
    try:
        run = subprocess.run(["vvp", "-n", image, *arguments], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise ModelError("model run timed out")
    if run.returncode != 0 or run.stderr.strip():
        raise ModelError(f"model run failed: {run.stdout}{run.stderr}")
    return parse_model(run.stdout)


def parse_model(text):
    """Codes, decision times and mid-scale power printed by the model's transfer bench."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        match = MODEL_LINE.match(line)
        if not match:
            raise ModelError(f"model run printed an unparsed line: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"model run printed a non-number: {line!r}")
        if not math.isfinite(value) or match[1] in found:
            raise ModelError(f"model run printed a bad or repeated figure: {line!r}")
        found[match[1]] = value
    out = {"codes": {}, "decisions": {}}
    for suffix in PIXELS:
        code = found.get(f"model_code_{suffix}")
        decision = found.get(f"model_decision_{suffix}_ns")
        if code is None or decision is None:
            raise ModelError(f"model run gave no code or decision for pixel {suffix}")
        if code != int(code) or not 0 <= code <= 255:
            raise ModelError(f"model code {code} of pixel {suffix} is not an 8-bit code")
        if decision < 0:
            raise ModelError(f"model pixel {suffix} did not decide in its frame")
        out["codes"][suffix] = int(code)
        out["decisions"][suffix] = decision * 1e-9
    if "model_power_uw" not in found:
        raise ModelError("model run gave no power")
    out["power_uw"] = found["model_power_uw"]
    return out


def worst_difference(model, transistor):
    """Worst |model - transistor| over the same pixels."""
    if not model or sorted(model) != sorted(transistor):
        raise ModelError(f"model pixels {sorted(model)} and transistor pixels {sorted(transistor)} differ")
    return max(abs(model[suffix] - transistor[suffix]) for suffix in model)


def code_difference(model, transistor):
    """Worst |model code - transistor code| over the same pixels, in LSB."""
    for codes in (model, transistor):
        if any(not isinstance(code, int) or not 0 <= code <= 255 for code in codes.values()):
            raise ModelError(f"not 8-bit codes: {codes}")
    return worst_difference(model, transistor)


# bench

def blocks(corner, pool):
    ramp_runs = [pool.submit(simulate, corner, f"ramp_{index}", ramp_deck(corner, slope))
                 for index, slope in enumerate(SLOPES)]
    pixel_run = pool.submit(simulate, corner, "pixel", pixel_deck(corner))
    vos, table = delay_table([run.result() for run in ramp_runs])
    pixel = pixel_figures(pixel_run.result())
    values = parameters(corner.vdd, vos, table, pixel)
    with open(os.path.join(corner.folder, PARAMS), "w") as handle:
        handle.write(params_text(values, corner.name))
    return vos, table, pixel


def block_report(vos, table, pixel):
    recovery = pixel["v_rst"] - pixel["v_clamp"]
    out = {"offset_mv": vos * 1e3, "vrst_v": pixel["v_rst"], "c_pd_ff": pixel["c_pd"] * 1e15,
           "armed_ua": pixel["armed"] * 1e6, "decided_na": pixel["decided"] * 1e9,
           "reference_ua": pixel["reference"] * 1e6, "reset_charge_fc": pixel["c_reset"] * recovery * 1e15}
    for index, (slope, delay) in enumerate(table):
        out[f"slope_{index}_v_per_us"] = slope
        out[f"delay_{index}_ns"] = delay * 1e9
    out["delay_ns"] = crossing_delay(vos, *table[0]) * 1e9
    return out


def bench(corner, only_blocks):
    out = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        transfer_run = None
        if not only_blocks:
            transfer_run = pool.submit(simulate, corner, "transfer", transfer_deck(corner), TRANSFER_ATTEMPTS)
        try:
            out.update(block_report(*blocks(corner, pool)))
            if only_blocks:
                return out
            transfer = transfer_run.result()
        except BaseException:
            stop_running()
            raise

    t0 = transfer["t0"]
    currents = {suffix: transfer[f"iph_{suffix}"] for suffix in PIXELS}
    model = model_codes(corner, currents)
    decisions = {suffix: transfer[f"tdec_{suffix}"] for suffix in PIXELS}
    codes = replay(t0, decisions)
    for suffix in PIXELS:
        out[f"model_code_{suffix}"] = model["codes"][suffix]
        out[f"transistor_code_{suffix}"] = codes[suffix]
        out[f"transistor_delay_{suffix}_ns"] = (decisions[suffix] - transfer[f"tcross_{suffix}"]) * 1e9
    out["code_difference_lsb"] = code_difference(model["codes"], codes)

    # where the model's decisions part from the transistors', crossing or delay
    params = read_params(os.path.join(corner.folder, PARAMS))
    crossings = {suffix: params["C_PD"] * (params["V_RST"] - params["VREF"]) / currents[suffix] for suffix in PIXELS}
    out["crossing_difference_ns"] = worst_difference(crossings, {suffix: transfer[f"tcross_{suffix}"] - t0
                                                                 for suffix in PIXELS}) * 1e9
    out["decision_difference_ns"] = worst_difference(model["decisions"], {suffix: decisions[suffix] - t0
                                                                          for suffix in PIXELS}) * 1e9
    out["model_power_uw"] = model["power_uw"]
    out["deck_retries"] = sum(RETRIES.values())
    return out


def through_signoff(config, mode, path, corner="tt"):
    """One mode of this bench at one corner through signoff sim, on a copied configuration; its file goes to path."""
    try:
        with open(os.path.join(ROOT, config), "rb") as handle:
            text = handle.read().decode()
        benches = tomllib.loads(text).get("bench", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {config}: {error}")
    name = f"model_{mode}"
    if any(entry.get("name") == name for entry in benches):
        raise ModelError(f"{config} already has a bench named {name}")
    folder = os.path.join(ROOT, "build", "model")
    os.makedirs(folder, exist_ok=True)
    copy = os.path.join(folder, f"{name}_{corner}.txt")
    if os.path.exists(copy):
        os.remove(copy)
    scratch = os.path.join(folder, f"{name}.toml")
    with open(scratch, "w") as handle:
        handle.write(text + f"""
[[bench]]
name = "{name}"
command = "python3 benches/model.py --{mode} --copy {os.path.relpath(copy, ROOT)}"
cell = [{", ".join(f'"{cell}"' for cell in CELLS)}]
""")
    try:
        run = subprocess.run(["signoff", "sim", os.path.relpath(scratch, ROOT), name, "--corner", corner],
                             cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run signoff: {error}")
    sys.stderr.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.isfile(copy):
        raise ModelError(f"signoff sim of the model's {mode} runs at {corner} failed")
    shutil.copyfile(copy, os.path.join(ROOT, path))
    return os.path.join(ROOT, path)


def slowest_ramp(corner):
    """Decision time after inp crosses vref on the slowest ramp, which may precede the crossing."""
    figures = simulate(corner, "ramp_0", ramp_deck(corner, SLOPES[0]))
    return {"delay_ns": (figures["tdec"] - figures["tzero"]) * 1e9}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--blocks", action="store_true", help="block runs and the include file only")
    mode.add_argument("--delay", action="store_true", help="the slowest ramp only, for the delay check")
    mode.add_argument("--write-params", metavar="PATH",
                      help="run the block runs at tt through signoff sim and write the include file there")
    parser.add_argument("--copy", metavar="PATH", help="copy the include file, or the delay's figures, there too")
    parser.add_argument("--config", default="signoff/needle_pixel.toml", help="configuration for --write-params")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.write_params:
            through_signoff(arguments.config, "blocks", arguments.write_params)
            return 0
        corner = Corner(os.environ)
        if arguments.delay:
            out = slowest_ramp(corner)
            produced = os.path.join(corner.folder, "delay.txt")
            with open(produced, "w") as handle:
                handle.write(f"delay_ns = {out['delay_ns']:.6g}\n")
        else:
            out = bench(corner, arguments.blocks)
            produced = os.path.join(corner.folder, PARAMS)
        if arguments.copy:
            shutil.copyfile(produced, os.path.join(ROOT, arguments.copy))
    except (FigureError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
