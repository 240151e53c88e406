"""Block characterization at the corner and runs of the real-number model."""

import fcntl
import hashlib
import itertools
import json
import math
import os
import pathlib
import re
import shutil
import subprocess

from kowsar_measure import MeasureError, read_printed

ROOT = pathlib.Path(__file__).resolve().parent.parent
SHARED = ROOT / "build" / "characterization"
BOLTZMANN = 1.380649e-23
REFERENCE = 1.2
C1_UNITS = 16
CDAC_UNITS = 256

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# deck and the figures read from its log
CHARACTERIZATIONS = {
    "cdac_weights": ["top_gain", "csample_top_pf", "weight_dummy"]
                    + [f"weight{index}" for index in range(8)],
    "model_impulse": ["res_zero", "top_zero", "res_pulse", "top_pulse"],
    "cmp_noise": ["noise_estimate_uv"],
    "cmp_offset": ["offset_mv"],
    "ota_noise": ["ota_noise_uv"],
}

MODEL_SOURCES = ["model/kowsar_model_tb.sv", "model/kowsar_model.sv", "rtl/kowsar_ctrl.sv"]

# Parameters that the model sets in a deck, each written as a .param line that
# follows the deck's own. The offset deck's fine sweep resolves a mismatched
# comparator's offset to 0.05 mV; with nominal devices the coarse sweep alone
# read within 0.0001 mV of both sweeps at every corner (the model bench's logs
# of the clean-clone sign-off of bdb210c). The impulse deck's own comments
# give its steps: a uniform 1 ns step without the paced windows moved the zero
# at ff_hot from 0.9418 to 0.9203.
DECK_PARAMETERS = {"cmp_offset": {"sweeps": "1"}}

# Decks that read the comparator pair's gm, with the instance, its subcircuit
# and the gate net. An extraction renumbers the devices and splits the pair into
# fingers, so the deck names none: run_deck finds every device on that gate in
# the simulated netlist and sets gm_probes to their [gm] vectors.
GM_PROBES = {"cmp_noise": ("xdut", "kowsar_comparator", "inp")}

# Decks that go on from the node voltages at the end of another deck, with
# that deck, the ASCII raw file it writes and the .ic file the next one
# includes. model_settle runs the conversions ahead of the impulse readings at
# a coarse step, since nothing is read there.
HANDOVERS = {"model_impulse": ("model_settle", "settled.raw", "settled.ic")}

# ngspice names a device's internal nodes NAME#suffix (the kit MOSFETs' #body,
# #dbody and #sbody), and an .ic cannot reach them. Magic's unlabelled nets end
# in a bare #, and they are kept.
DEVICE_NODE = re.compile(r"#\w+\)?$")

MOSFET = re.compile(r"^sky130_fd_pr__\w*[np]fet\w*$", re.IGNORECASE)

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def inline(text):
    """Deck text with every .include $ROOT/... replaced by the file itself."""
    def expand(match):
        return inline((ROOT / match.group(1)).read_text())
    return INCLUDE.sub(expand, text)


def logical_lines(path):
    """Lines of a SPICE netlist with every + continuation joined to its line."""
    try:
        raw = pathlib.Path(path).read_text().splitlines()
    except OSError:
        raise MeasureError(f"{path}: cannot read the netlist") from None
    lines = []
    for number, line in enumerate(raw, start=1):
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def gate_devices(path, subckt, net):
    """MOSFETs of subckt in a netlist whose gate is net, as (name, model) pairs.

    Devices are the kit's four-terminal subcircuits, Xname drain gate source
    bulk model [parameters]. Other instances (capacitors) are passed over.
    """
    body = None
    for number, line in logical_lines(path):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if body is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt.lower():
                body = []
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("x"):
            body.append((number, tokens))
    else:
        if body is None:
            raise MeasureError(f"{path}: no subcircuit {subckt}")
        raise MeasureError(f"{path}: subcircuit {subckt} has no .ends")

    devices = []
    for number, tokens in body:
        nodes = list(itertools.takewhile(lambda token: "=" not in token, tokens))
        for token in tokens[len(nodes):]:
            key, _, value = token.partition("=")
            if not key or not value:
                raise MeasureError(f"{path}:{number}: {token!r} is not a parameter")
        if len(nodes) < 3:
            raise MeasureError(f"{path}:{number}: {tokens[0]} has no nodes")
        model = nodes[-1]
        if not MOSFET.match(model):
            continue
        if len(nodes) != 6:
            raise MeasureError(f"{path}:{number}: MOSFET {tokens[0]} has "
                               f"{len(nodes) - 2} nodes, 4 expected")
        if nodes[2].lower() == net.lower():
            devices.append((nodes[0], model))
    if not devices:
        raise MeasureError(f"{path}: no device of {subckt} has its gate on {net}")
    return devices


def gm_probes(path, instance, subckt, net):
    """ngspice [gm] vectors of every MOSFET of instance whose gate is net."""
    return [f"@m.{instance}.{name.lower()}.m{model.lower()}[gm]"
            for name, model in gate_devices(path, subckt, net)]


def deck_text(name):
    """A bench deck for the corner of $SIGNOFF_HEADER, with the model's settings."""
    text = inline((ROOT / "benches" / f"{name}.sp").read_text()).split("\n", 1)[1]
    parameters = "".join(f".param {key}={value}\n"
                         for key, value in DECK_PARAMETERS.get(name, {}).items())
    controls = ""
    if name in GM_PROBES:
        probes = gm_probes(os.environ["SIGNOFF_NETLIST"], *GM_PROBES[name])
        controls = f"set gm_probes = ( {' '.join(probes)} )\n"
    if parameters or controls:
        if "\n.control\n" not in text:
            raise MeasureError(f"{name}: no .control block to set parameters in")
        text = text.replace("\n.control\n", f"\n{parameters}.control\n{controls}", 1)
    deck = [
        f"* {name} for the model",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        text,
    ]
    return "\n".join(deck)


def run_deck(folder, name):
    """Run one bench deck at the corner of $SIGNOFF_HEADER and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(name))
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / "run.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    return log


def last_voltages(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError:
        raise MeasureError(f"{path}: no raw file written") from None
    header = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Variables", "Values"):
            header[key] = number
        elif key in ("No. Variables", "No. Points"):
            header[key] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        variables = [line.split() for line in
                     lines[header["Variables"] + 1:header["Variables"] + 1 + count]]
        values = " ".join(lines[header["Values"] + 1:]).split()
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if points < 1 or len(values) != points * (count + 1) or any(
            len(variable) != 3 for variable in variables):
        raise MeasureError(f"{path}: {len(values)} values for {points} points "
                           f"of {count} variables")
    voltages = {}
    for (_, name, kind), text in zip(variables, values[-count:]):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {value}")
        if kind == "voltage":
            voltages[name] = value
    if not voltages:
        raise MeasureError(f"{path}: no node voltages")
    return voltages


def hand_over(source, target):
    """Write the last node voltages of one deck's raw file as .ic lines for the next."""
    voltages = last_voltages(source)
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, value in voltages.items():
        if DEVICE_NODE.search(name):
            continue
        node = name if name.startswith("v(") else f"v({name})"
        lines.append(f".ic {node} = {value!r}\n")
    target.write_text("".join(lines))


def run_handed_over(folder, name):
    """Run the deck that name goes on from, hand its voltages over, then run name.

    The impulse pair at a corner's own temperature is run by both the model's
    characterization and fir_impulse, so the second takes the first's log
    from build/characterization.
    """
    first, written, included = HANDOVERS[name]
    SHARED.mkdir(parents=True, exist_ok=True)
    key = corner_digest([first, name])
    kept = SHARED / f"{name}_{key}.log"
    log = folder / name / "run.log"
    with open(SHARED / f"{name}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            log.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(kept, log)
            print(f"{name} log taken from {kept}")
            return log
        (folder / first / written).unlink(missing_ok=True)
        run_deck(folder / first, first)
        hand_over(folder / first / written, folder / name / included)
        log = run_deck(folder / name, name)
        partial = kept.with_suffix(".part")
        shutil.copyfile(log, partial)
        partial.rename(kept)
    return log


def model_parameters(figures, temperature):
    """Model parameters from the characterization figures, in volts."""
    kelvin = temperature + 273.15
    csample = figures["csample_top_pf"] * 1e-12
    c1 = csample * C1_UNITS / CDAC_UNITS

    # zero and offset from the two impulse readings
    step = figures["res_pulse"] - figures["res_zero"]
    if abs(step) < 1e-3:
        raise MeasureError(f"impulse residue step of {step * 1e3:.3f} mV is too small")
    zero = (figures["top_pulse"] - figures["top_zero"]) / step
    fir_offset = figures["top_zero"] - zero * figures["res_zero"]

    # The OTA's transfer noise is integrated by .noise. C1's own sampling and
    # the autozero switch each leave 2kT/C1 more on the OTA output, because
    # C1 = C2.
    ota_noise = figures["ota_noise_uv"] * 1e-6
    feedback_noise = math.sqrt(ota_noise ** 2 + 2 * 2 * BOLTZMANN * kelvin / c1)

    parameters = {f"weight{index}": figures[f"weight{index}"] for index in range(8)}
    parameters.update({
        "weight_dummy": figures["weight_dummy"],
        "reference": REFERENCE,
        "top_gain": figures["top_gain"],
        "zero": zero,
        "fir_offset": fir_offset,
        "comparator_offset": figures["offset_mv"] * 1e-3,
        "comparator_noise": figures["noise_estimate_uv"] * 1e-6,
        "input_noise": math.sqrt(2 * BOLTZMANN * kelvin / csample),
        "feedback_noise": feedback_noise,
    })
    return parameters


def corner_digest(decks):
    """Digest of the corner, the cells and the named decks, comments and the bench's level aside.

    The mean_code runs of a corner differ only in the level, which no deck of
    the model reads, and each bench's netlist starts with a comment naming it.
    """
    digest = hashlib.sha256()
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_SEED"):
        digest.update(f"{name}={os.environ.get(name, '')}\n".encode())
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        digest.update(f"{name}={float(os.environ[name]):g}\n".encode())
    header = []
    for line in pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines():
        if line.startswith("*") or line.startswith(".param level="):
            continue
        if line.startswith(".temp "):
            line = f".temp {float(line.split()[1]):g}"
        header.append(line)
    digest.update("\n".join(header).encode())
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines()
    digest.update("\n".join(line for line in netlist if not line.startswith("*")).encode())
    for name in decks:
        digest.update(inline((ROOT / "benches" / f"{name}.sp").read_text()).encode())
    for source in ("kowsar_model.py", "kowsar_measure.py"):
        digest.update((ROOT / "benches" / source).read_bytes())
    return digest.hexdigest()[:20]


def characterization_key():
    return corner_digest(list(CHARACTERIZATIONS) + [first for first, _, _ in HANDOVERS.values()])


def characterize(folder):
    """Model parameters at the corner, from the characterization decks.

    A run that finds the parameters of the same corner, netlist and decks in
    build/characterization takes them from there. The lock keeps a second run
    of the same corner waiting while the first characterizes.
    """
    SHARED.mkdir(parents=True, exist_ok=True)
    key = characterization_key()
    result = SHARED / f"{key}.json"
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            record = json.loads(result.read_text())
            print(f"characterization taken from {result}, made in {record['folder']}")
            return record["parameters"]
        figures = {}
        for name, names in CHARACTERIZATIONS.items():
            if name in HANDOVERS:
                log = run_handed_over(folder, name)
            else:
                log = run_deck(folder / name, name)
            figures.update(read_printed(log, names))
        parameters = model_parameters(figures, float(os.environ["SIGNOFF_TEMP"]))
        written = result.with_suffix(".part")
        written.write_text(json.dumps({"folder": str(folder), "parameters": parameters}, indent=1))
        written.rename(result)
    return parameters


def read_codes(path, count):
    """Codes the model wrote, one a line, each 0 to 255."""
    try:
        lines = pathlib.Path(path).read_text().split()
    except OSError:
        raise MeasureError(f"{path}: no codes written") from None
    if len(lines) != count:
        raise MeasureError(f"{path}: {len(lines)} codes, {count} expected")
    codes = []
    for number, line in enumerate(lines, start=1):
        if not line.isdigit() or int(line) > 255:
            raise MeasureError(f"{path}:{number}: {line!r} is not a code")
        codes.append(int(line))
    return codes


def compile_model(folder):
    """Build the controller and the model into folder/kowsar_model.vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "kowsar_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)]
                            + [str(ROOT / source) for source in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return program


def run_model(program, folder, name, parameters, conversions, stimulus, seed=1,
              hold_clear=False):
    """Run the model for conversions codes; stimulus holds the bench's plusargs."""
    path = folder / f"{name}.codes"
    path.unlink(missing_ok=True)
    arguments = [f"+{key}={value:.9g}" for key, value in parameters.items()]
    arguments += [f"+{key}={value}" for key, value in stimulus.items()]
    arguments += [f"+seed={seed}", f"+conversions={conversions}", f"+out={path}"]
    if hold_clear:
        arguments.append("+hold_clear")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(program)] + arguments,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0 or "$finish called" not in log.read_text():
        raise MeasureError(f"model run {name} failed, see {log}")
    return read_codes(path, conversions)
