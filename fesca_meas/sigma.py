"""Spread of the residual leakage by source, and the pooled proof of its sigma.

Run from the project's root as `python3 -m fesca_meas.sigma budget` (make sigma) or
`python3 -m fesca_meas.sigma proof --attempt NAME` (make sigma-proof).
"""

import argparse
import fnmatch
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from statistics import NormalDist

from .phases import ngspice_failure
from .offset import summary
from .waves import WaveError, number

CONFIG = Path("signoff/fesca_core.toml")
BENCH = "leakage"
FIGURE = "residual_pa"
CORNER = "fast"
SAMPLES = 30
BUDGET_SEEDS = (2001, 2002)
PROOF_SEEDS = tuple(range(1001, 1009))
OUT = Path("build/sigma")
RECORD = Path("doc/runs/sigma.txt")
DESIGN_PATHS = ("ip", "layout", "tb", "signoff", "rtl", "flow")

# pooled proof: upper bound of sigma at this confidence, and the rows of the configured set
CONFIDENCE = 0.90
SIGMA_LIMIT = 0.22
ROWS = (("residual_core", 3.0), ("residual_core_stretch", 1.0))

# budget groups by instance path in the bench, first match wins. Every pattern must match a
# device, so that a renamed instance stops the run rather than moving into "rest".
GROUPS = (
    ("gates", "main and replica gates", ("xcore.xmain.*", "xcore.xreplica.*")),
    ("sinks", "injector sink halves", ("xcore.xinj.xsinkrep", "xcore.xinj.xsinkiin")),
    ("sources", "injector source halves", ("xcore.xinj.xsrcrep", "xcore.xinj.xsrciin")),
    ("drives", "injector drives and park", ("xcore.xinj.*",)),
    ("pair", "error amplifier pair, cascodes and tail",
     ("xcore.xerr.xinp", "xcore.xerr.xinn", "xcore.xerr.xcasp", "xcore.xerr.xcasn", "xcore.xerr.xtail")),
    ("loads", "error amplifier loads", ("xcore.xerr.xloadd", "xcore.xerr.xloado")),
    ("dummy", "OTA input against the core's dummy", ("xota.xpin*", "xcore.xdummy*")),
    ("range", "iin switch against its vrep dummy", ("xcore.xrin", "xcore.xrdum")),
    ("bias", "bias mirrors", ("xbias.*", "xcore.xref", "xota.xpbias", "xota.xptail", "xota.xpload")),
    ("rest", "every other device", ("*",)),
)

# kit libraries whose devices draw mismatch, and the prefix of their switched copies, which
# signoff takes for kit devices
KIT_LIBRARIES = (
    "sg13g2_moslv_mod_mismatch.lib",
    "sg13g2_moshv_mod_mismatch.lib",
    "resistors_mod_mismatch.lib",
    "capacitors_mod_mismatch.lib",
    "sg13g2_hbt_mod_mismatch.lib",
)
SWITCHED = "sg13_switched_"
RANDOM_CALL = re.compile(r"\b(a?gauss)\s*\(", re.IGNORECASE)
FIGURE_LINE = re.compile(rf"^{FIGURE} = (\S+)\s*$", re.MULTILINE)


class SigmaError(WaveError):
    """A run, netlist or record that the budget or the proof cannot use."""


# statistics


def chi_square_quantile(probability, freedom):
    """Wilson-Hilferty: chi2_p(k) = k * (1 - 2/(9k) + z_p * sqrt(2/(9k)))^3."""
    z = NormalDist().inv_cdf(probability)
    spread = 2.0 / (9.0 * freedom)
    return freedom * (1.0 - spread + z * math.sqrt(spread)) ** 3


def sigma_upper_bound(sigma, count, confidence=CONFIDENCE):
    """One-sided upper confidence bound of sigma: s * sqrt((n - 1) / chi2_(1-c)(n - 1))."""
    freedom = count - 1
    return sigma * math.sqrt(freedom / chi_square_quantile(1.0 - confidence, freedom))


# kit devices with a switch on each drawn deviation


def split_arguments(text, start):
    """Top-level arguments of the call whose '(' is at start, and the index after its ')'."""
    depth = 0
    arguments = []
    begin = start + 1
    for index in range(start, len(text)):
        char = text[index]
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
            if depth == 0:
                arguments.append(text[begin:index].strip())
                return arguments, index + 1
        elif char == "," and depth == 1:
            arguments.append(text[begin:index].strip())
            begin = index + 1
    raise SigmaError(f"unbalanced call in {text.strip()}")


def switch_deviations(text):
    """Each agauss(a, b, s) or gauss(a, b, s) as a + s * (call(a, b, 1) - a).

    The kit's third argument s is 1 with mismatch on and 0 with it off. As the divisor, ngspice
    skips the draw when it is 0, and every later device then takes its neighbour's draws. As a
    factor the draw is always made, so the other devices keep theirs.
    """
    result = []
    position = 0
    while True:
        found = RANDOM_CALL.search(text, position)
        if not found:
            result.append(text[position:])
            return "".join(result)
        arguments, end = split_arguments(text, found.end() - 1)
        if len(arguments) != 3 or "mm_ok" not in arguments[2]:
            raise SigmaError(f"unexpected draw {text[found.start():end]}")
        nominal, variation, switch = arguments
        name = found.group(1)
        result.append(text[position:found.start()])
        result.append(f"({nominal} + {switch}*({name}({nominal}, {variation}, 1) - ({nominal})))")
        position = end


def kit_blocks(text):
    """The .subckt blocks of a kit library, by lower-case name."""
    blocks = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            start = index
            while not lines[index].split() or lines[index].split()[0].lower() != ".ends":
                index += 1
                if index == len(lines):
                    raise SigmaError(f"subcircuit {words[1]} has no .ends")
            blocks[words[1].lower()] = lines[start:index + 1]
        index += 1
    return blocks


def switched_name(name):
    """sg13_lv_nmos becomes sg13_switched_lv_nmos and rhigh sg13_switched_rhigh."""
    name = name.lower()
    return SWITCHED + (name[len("sg13_"):] if name.startswith("sg13_") else name)


def switched_device(lines, folder):
    """A kit device's block under its switched name, its includes made absolute."""
    out = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" or head == ".ends" and len(words) > 1:
            line = line.replace(words[1], switched_name(words[1]), 1)
        elif head in (".include", ".inc"):
            line = f"{words[0]} {folder / words[1].strip(chr(34) + chr(39))}"
        elif not head.startswith("*"):
            line = switch_deviations(line.split(";")[0])
        out.append(line)
    return out


def kit_devices(folder, libraries=KIT_LIBRARIES):
    """Kit subcircuits: those with mismatch (name -> block) and the names of all others."""
    drawn = {}
    plain = set()
    for library in libraries:
        for name, lines in kit_blocks((folder / library).read_text(encoding="latin-1")).items():
            if any("mm_ok" in line for line in lines):
                drawn[name] = lines
            else:
                plain.add(name)
    return drawn, plain


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SigmaError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


# netlists


def logical_lines(path, root, seen=()):
    """Lines of a netlist with continuations joined and includes read in place.

    An include is looked up beside the including file and then in the project's root, as ngspice
    does with signoff's source path. The title line of the top file is kept as it is.
    """
    path = Path(path)
    if path in seen:
        raise SigmaError(f"{path} includes itself")
    if not path.is_file():
        raise SigmaError(f"no netlist {path}")
    lines = []
    control = False
    for raw in path.read_text().splitlines():
        stripped = raw.strip()
        if not stripped:
            continue
        if control:
            lines.append(raw)
            control = stripped.lower() != ".endc"
            continue
        if stripped.startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] = f"{lines[-1]} {stripped[1:].strip()}"
            continue
        words = stripped.split()
        head = words[0].lower()
        if head == ".control":
            control = True
        if head in (".include", ".inc") and len(words) > 1:
            name = words[1].strip("\"'")
            found = [place / name for place in (path.parent, root) if (place / name).is_file()]
            if not found:
                raise SigmaError(f"{path}: no include {name}")
            lines.extend(logical_lines(found[0], root, (*seen, path)))
            continue
        lines.append(raw.rstrip())
    return lines


def tokens(line):
    """Words of an instance line; braces and quotes keep their spaces."""
    words = []
    current = ""
    depth = 0
    quote = ""
    for char in line:
        if quote:
            current += char
            quote = "" if char == quote else quote
        elif char in "'\"":
            current += char
            quote = char
        elif char == "{":
            current += char
            depth += 1
        elif char == "}":
            current += char
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def instance(line):
    """(name, model index, words) of a subcircuit instance line, or None."""
    words = tokens(line)
    if not words or words[0][0].lower() != "x":
        return None
    named = [index for index, word in enumerate(words) if "=" in word]
    model = (named[0] if named else len(words)) - 1
    if model < 1:
        raise SigmaError(f"no subcircuit in {line.strip()}")
    return words[0].lower(), model, words


@dataclass
class Subcircuit:
    name: str
    header: str
    body: list
    origin: str


def split_definitions(lines, origin):
    """Top-level lines, the .subckt definitions among them and the control block's lines."""
    top = []
    definitions = {}
    index = 0
    control = False
    while index < len(lines):
        words = lines[index].split()
        head = words[0].lower() if words else ""
        if control or head == ".control":
            control = head != ".endc"
            top.append(("control", lines[index]))
            index += 1
            continue
        if head == ".subckt":
            name = words[1].lower()
            end = index + 1
            while end < len(lines) and (not lines[end].split() or lines[end].split()[0].lower() != ".ends"):
                if lines[end].split() and lines[end].split()[0].lower() == ".subckt":
                    raise SigmaError(f"{name}: nested definition")
                end += 1
            if end == len(lines):
                raise SigmaError(f"{name}: no .ends")
            if name in definitions:
                raise SigmaError(f"{name} defined twice")
            definitions[name] = Subcircuit(name, lines[index], lines[index + 1:end], origin)
            top.append(("definition", name))
            index = end + 1
            continue
        top.append(("line", lines[index]))
        index += 1
    return top, definitions


@dataclass
class Netlist:
    title: str
    top: list
    definitions: dict
    cell: str
    drawn: dict
    plain: set
    devices: dict = field(default_factory=dict)
    paths: dict = field(default_factory=dict)
    cell_tree: list = field(default_factory=list)

    def walk(self, lines, prefix):
        for line in lines:
            found = instance(line)
            if not found:
                continue
            name, model, words = found
            path = prefix + name
            target = words[model].lower()
            if target in self.definitions:
                self.paths.setdefault(target, []).append(path)
                if target == self.cell or self.definitions[target].origin == "cell":
                    if target not in self.cell_tree:
                        self.cell_tree.append(target)
                self.walk(self.definitions[target].body, path + ".")
            elif target in self.drawn:
                self.devices[path] = target
            elif target not in self.plain:
                raise SigmaError(f"{path}: {target} is neither a kit device nor a subcircuit of the bench")

    def kit_used(self):
        return sorted(set(self.devices.values()))


def read_netlist(deck, schematic, cell, root, kit):
    """The bench deck with the cell's schematic, and every device that draws mismatch by path."""
    drawn, plain = kit
    deck_lines = logical_lines(deck, root)
    top, definitions = split_definitions(deck_lines[1:], "deck")
    _, cell_definitions = split_definitions(logical_lines(schematic, root), "cell")
    for name, definition in cell_definitions.items():
        if name in definitions:
            raise SigmaError(f"{name} is defined in both {deck} and {schematic}")
        definitions[name] = definition
    if cell not in definitions:
        raise SigmaError(f"no subcircuit {cell} in {schematic}")
    netlist = Netlist(deck_lines[0], top, definitions, cell, drawn, plain)
    netlist.walk([item for kind, item in top if kind == "line"], "")
    if not netlist.devices:
        raise SigmaError(f"{deck} holds no device that draws mismatch")
    if cell not in netlist.paths:
        raise SigmaError(f"{deck} does not place {cell}")
    return netlist


def assign_groups(devices, groups=GROUPS):
    """Group of each device path, first match wins; a pattern that matches nothing is an error."""
    owner = {}
    for group, _, patterns in groups:
        for pattern in patterns:
            matched = [path for path in devices if fnmatch.fnmatchcase(path, pattern)]
            if not matched and pattern != "*":
                raise SigmaError(f"group {group}: {pattern} matches no device")
            for path in matched:
                owner.setdefault(path, group)
    missing = sorted(set(devices) - set(owner))
    if missing:
        raise SigmaError(f"devices in no group: {', '.join(missing)}")
    return owner


def switched_netlist(netlist, switches):
    """The deck and the cell's schematic with mm_ok of every drawn device set from switches.

    A subcircuit placed at more than one path gets a copy for each, named after the path, so that
    each placement carries its own switches. Lines keep their order, so the draws keep theirs.
    """
    copies = {}

    def rewrite(line, prefix):
        found = instance(line)
        if not found:
            return line
        name, model, words = found
        path = prefix + name
        target = words[model].lower()
        if target in netlist.definitions:
            words[model] = emit(target, path)
        elif path in netlist.devices:
            words[model] = switched_name(target)
            words = [word for word in words if not word.lower().startswith("mm_ok=")]
            words.append(f"mm_ok={switches[path]}")
        return " ".join(words)

    def emit(name, path):
        definition = netlist.definitions[name]
        new = name if len(netlist.paths[name]) == 1 else f"{name}__{path.replace('.', '_')}"
        header = definition.header.split()
        header[1] = new
        body = [rewrite(line, path + ".") for line in definition.body]
        copies.setdefault(name, []).append([" ".join(header), *body, f".ends {new}"])
        return new

    top = [rewrite(item, "") if kind == "line" else item for kind, item in netlist.top]
    deck = [netlist.title]
    for (kind, item), line in zip(netlist.top, top):
        if kind in ("line", "control"):
            deck.append(line)
        elif item in copies:
            deck.extend(line for block in copies[item] for line in block)
        else:
            definition = netlist.definitions[item]
            deck.extend([definition.header, *definition.body, f".ends {item}"])
    cell = [line for name in netlist.cell_tree for block in copies[name] for line in block]
    return "\n".join(deck) + "\n", "\n".join(cell) + "\n"


# configurations


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SigmaError(f"no TOML form for {value!r}")


def toml_text(data):
    """TOML of a configuration: plain keys, then tables, then arrays of tables."""

    def array_of_tables(value):
        return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)

    lines = [f"{key} = {toml_value(value)}" for key, value in data.items()
             if not isinstance(value, dict) and not array_of_tables(value)]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]", *(f"{name} = {toml_value(item)}" for name, item in value.items())]
    for key, value in data.items():
        if array_of_tables(value):
            for item in value:
                lines += ["", f"[[{key}]]", *(f"{name} = {toml_value(entry)}" for name, entry in item.items())]
    return "\n".join(lines) + "\n"


@dataclass
class Bench:
    config: dict
    config_name: str
    deck: Path
    schematic: Path
    cell: str


def read_bench(config=CONFIG, bench=BENCH):
    data = tomllib.loads(Path(config).read_text())
    library = data["library"]
    if len(library["cells"]) != 1:
        raise SigmaError(f"{config}: one cell expected, {len(library['cells'])} listed")
    cell = library["cells"][0]
    benches = [entry for entry in data.get("bench", []) if entry["name"] == bench]
    if len(benches) != 1:
        raise SigmaError(f"{config}: no bench {bench}")
    schematic = Path(library["schematic"].replace("{cell}", cell))
    return Bench(data, Path(config).name, Path(benches[0]["deck"]), schematic, cell)


def write_switched(bench, netlist, switches, folder, kit_lib):
    """A configuration under folder that runs the bench with the given switches.

    The switched kit devices are read through [spice] include, since signoff rewrites the .if
    blocks of a schematic. Their names start with sg13_, which signoff takes for kit devices.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck, cell = switched_netlist(netlist, switches)
    note = "* generated by fesca_meas/sigma.py from {}, mm_ok set on each drawn device\n"
    title, rest = deck.split("\n", 1)
    (folder / bench.deck.name).write_text(f"{title}\n{note.format(bench.deck)}{rest}")
    (folder / f"{bench.cell}.sp").write_text(note.format(bench.schematic) + cell)

    data = {key: value for key, value in bench.config.items() if key not in ("bench", "fault")}
    data["library"] = dict(data["library"], schematic=str(folder / "{cell}.sp"))
    spice = dict(data.get("spice", {}))
    spice["include"] = [*spice.get("include", []), str(kit_lib)]
    data["spice"] = spice
    entry = dict(next(item for item in bench.config["bench"] if item["name"] == BENCH))
    entry["deck"] = str(folder / bench.deck.name)
    data["bench"] = [entry]
    path = folder / bench.config_name
    path.write_text(toml_text(data))
    return path


def write_kit(netlist, path):
    lines = ["* kit devices with each drawn deviation multiplied by mm_ok, generated by fesca_meas/sigma.py"]
    for name in netlist.kit_used():
        lines.extend(switched_device(netlist.drawn[name], kit_folder()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# runs


@dataclass
class SampleSet:
    name: str
    command: list
    out: Path
    seed: int = None
    values: list = field(default_factory=list)
    console: str = ""
    cpu: float = 0.0

    @property
    def stats(self):
        return summary(self.values)


def sample_value(folder):
    """The figure of one sample, whose ngspice run must be clean and whose post script prints it once."""
    logs = [folder / "run.log", folder / "post.log"]
    for log in logs:
        if not log.is_file():
            raise SigmaError(f"{folder.name}: no {log.name}")
    run, post = (log.read_text(errors="replace") for log in logs)
    failure = ngspice_failure(run)
    if failure:
        raise SigmaError(f"{folder.name}: {failure}")
    found = FIGURE_LINE.findall(run + "\n" + post)
    if len(found) != 1:
        raise SigmaError(f"{folder.name}: {len(found)} {FIGURE} lines, one expected")
    return number(found[0], f"{folder.name}: {FIGURE}", SigmaError)


def sample_seeds(seed=None):
    """The seeds that signoff gives the samples of a set: k, or seed * 10000 + k with --seed."""
    return [k if seed is None else seed * 10000 + k for k in range(1, SAMPLES + 1)]


def sample_values(out, seeds, corner=CORNER, bench=BENCH):
    """Figures of the samples in the order of seeds; a missing or failed sample fails the set."""
    runs = out / "spec" / bench
    found = sorted(int(path.name.rsplit("_", 1)[1]) for path in runs.glob(f"{corner}_sample_*"))
    if found != sorted(seeds):
        raise SigmaError(f"{runs}: {len(found)} sample folders, {len(seeds)} expected")
    return [sample_value(runs / f"{corner}_sample_{seed}") for seed in seeds]


def simulate(entry, signoff):
    """One signoff sim run; its console is kept and the CPU time of its processes taken."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([signoff, *entry.command[1:]], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    entry.cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    entry.console = result.stdout + result.stderr
    entry.out.mkdir(parents=True, exist_ok=True)
    (entry.out.parent / f"{entry.out.name}.log").write_text(entry.console)
    if not (entry.out / "spec").is_dir():
        last = [line for line in entry.console.splitlines() if line.strip()]
        raise SigmaError(f"{entry.name}: signoff exit status {result.returncode}: {last[-1] if last else 'no output'}")
    entry.values = sample_values(entry.out, sample_seeds(entry.seed))
    print(f"{entry.name}: {len(entry.values)} samples, cpu {entry.cpu:.1f} s", flush=True)
    return entry


def sim_command(config, out, seed=None, schematic=False):
    line = ["signoff", "sim", str(config), BENCH, "--corner", CORNER, "--samples", str(SAMPLES)]
    if seed is not None:
        line += ["--seed", str(seed)]
    if schematic:
        line.append("--schematic")
    return line + ["--out", str(out)]


def revision():
    """Short commit of HEAD, with a note when the design's files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN_PATHS],
                             capture_output=True, text=True, check=True)
    text = f"commit {commit.stdout.strip()}"
    if changed.stdout.strip():
        files = sorted({line[3:] for line in changed.stdout.splitlines()})
        text += f", with uncommitted changes to {', '.join(files)}"
    return text


# budget


def budget_runs(owner):
    """Switch sets of the budget: all on, all off, then each group alone."""
    paths = sorted(owner)
    runs = [("all", {path: 1 for path in paths}), ("none", {path: 0 for path in paths})]
    for group, _, _ in GROUPS:
        members = {path for path in paths if owner[path] == group}
        if members:
            runs.append((group, {path: int(path in members) for path in paths}))
    return runs


def budget(signoff, out=OUT / "budget", record=RECORD):
    bench = read_bench()
    kit = kit_devices(kit_folder())
    netlist = read_netlist(bench.deck, bench.schematic, bench.cell, Path("."), kit)
    owner = assign_groups(netlist.devices)
    kit_lib = out / "kit_switched.lib"
    write_kit(netlist, kit_lib)
    configs = {name: write_switched(bench, netlist, switches, out / name, kit_lib)
               for name, switches in budget_runs(owner)}
    sets = {}
    for seed in BUDGET_SEEDS:
        reference = out / "reference" / f"seed_{seed}"
        command = sim_command(CONFIG, reference, seed, True)
        sets["reference", seed] = SampleSet(f"reference seed {seed}", command, reference, seed)
        for name, config in configs.items():
            folder = out / name / f"seed_{seed}"
            sets[name, seed] = SampleSet(f"{name} seed {seed}", sim_command(config, folder, seed, True), folder, seed)
    for entry in sets.values():
        simulate(entry, signoff)

    lines = budget_lines(sets, owner, list(configs))
    append_record(record, "make sigma", lines)


def budget_lines(sets, owner, names):
    groups = [name for name in names if name not in ("all", "none")]
    seeds = BUDGET_SEEDS
    pooled = {name: [value for seed in seeds for value in sets[name, seed].values] for name in ["reference", *names]}

    nominal = pooled["none"]
    if max(nominal) - min(nominal) > 0:
        raise SigmaError(f"the run with every switch off still spreads, {min(nominal)} to {max(nominal)} pA")
    nominal = nominal[0]

    _, all_sigma = summary(pooled["all"])
    deviations = [sum(pooled[group][k] - nominal for group in groups) for k in range(len(pooled["all"]))]
    summed = [nominal + deviation for deviation in deviations]
    _, summed_sigma = summary(summed)
    misfit = [total - whole for total, whole in zip(summed, pooled["all"])]
    rms_misfit = math.sqrt(sum(value ** 2 for value in misfit) / len(misfit))
    reproduced = max(abs(a - b) for a, b in zip(pooled["all"], pooled["reference"]))
    correlation = correlate([value - nominal for value in pooled["all"]], deviations)

    count = len(pooled["all"])
    seed_text = " and ".join(str(seed) for seed in seeds)
    lines = [
        f"Residual leakage (leakage.residual_pa) of the schematic core, fast corner, seeds {seed_text} with "
        f"{SAMPLES} samples each ({count} in all).",
        "Every drawn device is a generated copy of its kit subcircuit in which mm_ok multiplies each drawn deviation,",
        "so a device that is switched off still makes its draws, and each group run keeps the all-on run's draws",
        "sample by sample. The kit's own mm_ok=0 would skip the device's draws in ngspice, and every later device",
        "would then take the draws of the one before it.",
        "",
        f"{'group':8} {'devices':>7} {'mean pA':>8} " + " ".join(f"{f'sigma {seed}':>10}" for seed in seeds)
        + f" {'sigma pA':>9} {'share %':>8}  devices of the group",
    ]
    squares = 0.0
    for group in groups:
        mean, sigma = summary(pooled[group])
        squares += sigma ** 2
        per_seed = " ".join(f"{summary(sets[group, seed].values)[1]:>10.4f}" for seed in seeds)
        members = sum(1 for path in owner if owner[path] == group)
        about = next(text for name, text, _ in GROUPS if name == group)
        lines.append(f"{group:8} {members:>7} {mean:>8.4f} {per_seed} {sigma:>9.4f} "
                     f"{100 * sigma ** 2 / all_sigma ** 2:>8.1f}  {about}")
    rss = math.sqrt(squares)
    all_mean, _ = summary(pooled["all"])
    all_seed = " ".join(f"{summary(sets['all', seed].values)[1]:>10.4f}" for seed in seeds)
    blank = " ".join(f"{'':>10}" for _ in seeds)
    lines += [
        f"{'all on':8} {len(owner):>7} {all_mean:>8.4f} {all_seed} {all_sigma:>9.4f} {100.0:>8.1f}",
        f"{'none':8} {0:>7} {nominal:>8.4f} {blank} {0.0:>9.4f} {'':>8}  every switch off, the nominal residual",
        "",
        f"root sum of squares of the group sigmas {rss:.4f} pA against the all-on sigma {all_sigma:.4f} pA "
        f"({100 * squares / all_sigma ** 2:.1f} % of its variance)",
        f"sum of the group deviations, sample by sample: sigma {summed_sigma:.4f} pA, "
        f"rms difference to the all-on samples {rms_misfit:.4f} pA, correlation {correlation:.4f}",
        f"all-on run against the unswitched schematic run of the same seeds: largest difference {reproduced:.4f} pA "
        f"in {count} samples",
        "",
        "Group members:",
    ]
    for group in groups:
        members = sorted(path for path in owner if owner[path] == group)
        lines.append(f"{group}: {' '.join(members)}")
    lines += ["", f"{'seed':>5} {'sample':>6} {'unswitched':>10} {'all on':>8} {'nominal + sum':>13}"]
    index = 0
    for seed in seeds:
        for sample in range(1, SAMPLES + 1):
            lines.append(f"{seed:>5} {sample:>6} {pooled['reference'][index]:>10.4f} {pooled['all'][index]:>8.4f} "
                         f"{summed[index]:>13.4f}")
            index += 1
    lines += ["", "Runs (configurations generated under build/sigma/budget):"]
    lines += run_lines(sets.values())
    return lines


def correlate(first, second):
    mean_first = sum(first) / len(first)
    mean_second = sum(second) / len(second)
    cross = sum((a - mean_first) * (b - mean_second) for a, b in zip(first, second))
    spread = math.sqrt(sum((a - mean_first) ** 2 for a in first) * sum((b - mean_second) ** 2 for b in second))
    return cross / spread


def run_lines(entries):
    lines = [f"$ {' '.join(entry.command)}   # cpu {entry.cpu:.1f} s" for entry in entries]
    lines.append(f"cpu {sum(entry.cpu for entry in entries):.1f} s in all")
    return lines


# proof


def proof(signoff, attempt, out=OUT / "proof", record=RECORD):
    if not attempt.strip():
        raise SigmaError("an attempt needs a name")
    sets = [SampleSet(f"seed {seed}", sim_command(CONFIG, out / f"seed_{seed}", seed), out / f"seed_{seed}", seed)
            for seed in PROOF_SEEDS]
    configured = SampleSet("configured", sim_command(CONFIG, out / "configured"), out / "configured")
    command = f"make sigma-proof ATTEMPT='{attempt}'"
    cell = read_bench().cell
    # a failed attempt is recorded too, with the set that stopped it, and fails the target
    try:
        for entry in [*sets, configured]:
            simulate(entry, signoff)
            if re.search(rf"^.*Schematic of [^;]*\b{cell}\b", entry.console, re.MULTILINE):
                raise SigmaError(f"{entry.name}: signoff ran the schematic of {cell}, not its layout")
    except SigmaError as error:
        append_record(record, command, [f"Attempt: {attempt}", f"failed: {error}"])
        raise
    append_record(record, command, proof_lines(attempt, sets, configured))


def proof_lines(attempt, sets, configured):
    lines = [
        f"Attempt: {attempt}",
        f"Residual leakage (leakage.residual_pa) of the extracted core ({CONFIG}), fast corner, {SAMPLES} samples a set.",
        "",
        f"{'set':12} {'mean pA':>8} {'sigma pA':>9} {'mean-3sigma':>12} {'mean+3sigma':>12} {'cpu s':>7}",
    ]
    for entry in [*sets, configured]:
        mean, sigma = entry.stats
        lines.append(f"{entry.name:12} {mean:>8.4f} {sigma:>9.4f} {mean - 3 * sigma:>12.4f} {mean + 3 * sigma:>12.4f} "
                     f"{entry.cpu:>7.1f}")

    pooled = [value for entry in sets for value in entry.values]
    count = len(pooled)
    mean, sigma = summary(pooled)
    freedom = count - 1
    quantile = chi_square_quantile(1.0 - CONFIDENCE, freedom)
    bound = sigma_upper_bound(sigma, count)
    verdict = "met" if bound <= SIGMA_LIMIT else "missed"
    z = NormalDist().inv_cdf(1.0 - CONFIDENCE)
    first, last = PROOF_SEEDS[0], PROOF_SEEDS[-1]
    lines += [
        "",
        f"Pooled seeds {first} to {last}, {count} samples: mean {mean:.4f} pA, sigma {sigma:.4f} pA.",
        f"Upper {CONFIDENCE:.0%} one-sided bound of sigma, s * sqrt({freedom} / chi2), with chi2 the "
        f"{1 - CONFIDENCE:.2f} quantile of",
        f"chi-square at {freedom} degrees of freedom from Wilson-Hilferty, k * (1 - 2/(9k) + z * sqrt(2/(9k)))^3, "
        f"z = {z:.4f}: chi2 = {quantile:.2f}.",
        f"Bound {bound:.4f} pA against {SIGMA_LIMIT} pA: {verdict}.",
        f"Pooled mean minus and plus 3 sigma {mean - 3 * sigma:.4f} and {mean + 3 * sigma:.4f} pA, "
        f"with the bound {mean - 3 * bound:.4f} and {mean + 3 * bound:.4f} pA.",
        "",
    ]
    mean, sigma = configured.stats
    low, high = mean - 3 * sigma, mean + 3 * sigma
    verdicts = [f"{row} (-{limit:g} to {limit:g} pA) {'met' if -limit <= low and high <= limit else 'missed'}"
                for row, limit in ROWS]
    lines.append(f"Configured set (no --seed, samples 1 to {SAMPLES}): mean minus and plus 3 sigma {low:.4f} and {high:.4f} pA, "
                 f"{', '.join(verdicts)}.")
    lines += [line for line in configured.console.splitlines() if line.startswith("row ")]
    lines += ["", "Runs:"]
    lines += run_lines([*sets, configured])
    return lines


# record


def append_record(path, command, lines):
    """Appends one block that starts with its command and commit; earlier blocks stay as they are."""
    text = "\n".join([f"$ {command}", revision(), *lines]) + "\n"
    path = Path(path)
    earlier = path.read_text() if path.is_file() else ""
    if earlier and not earlier.endswith("\n\n"):
        text = ("\n" if earlier.endswith("\n") else "\n\n") + text
    with open(path, "a") as handle:
        handle.write(text)
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fesca_meas.sigma")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--record", type=Path, default=RECORD)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("budget")
    proving = commands.add_parser("proof")
    proving.add_argument("--attempt", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "budget":
            budget(arguments.signoff, record=arguments.record)
        else:
            proof(arguments.signoff, arguments.attempt, record=arguments.record)
    except (SigmaError, OSError, KeyError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
        print(f"sigma: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
