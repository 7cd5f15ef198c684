"""ngspice decks of the command benches."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dash_steer import waveform
from dash_steer.linearity import solver_faults

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "analog" / "dash_steer_core.spice"
STIMULUS = ROOT / "benches" / "sweep.inc"
GATE_CORE = ROOT / "benches" / "gate_core.inc"
GATE_STIMULUS = ROOT / "benches" / "gate_sweep.inc"
GROUND = "vssa"
UNIT_MODEL = "sg13_hv_nmos"
TIMEOUT_S = 1200
PARALLEL_RUNS = 2
INCLUDE_DEPTH = 8

# d_cosim only warns when it cannot load its simulation
COSIM_FAULTS = ("unable to open input file", "mismatched xspice/co-simulator")


def logical_lines(lines):
    """Join SPICE continuation lines. Return (first physical index, text) pairs."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined and not joined[-1][1].lstrip().startswith("*"):
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((index, line))
    return joined


def strip_comment(text):
    for marker in (" $ ", " ;", "\t$ ", "\t;"):
        text = text.split(marker)[0]
    return text.strip()


def model_split(tokens):
    """Split an instance line into (nodes, model, parameters)."""
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    return tokens[1:first_parameter - 1], tokens[first_parameter - 1], tokens[first_parameter:]


def lines_of(lines, joined, k):
    """Return the physical lines of logical line k."""
    first = joined[k][0]
    last = joined[k + 1][0] if k + 1 < len(joined) else len(lines)
    return lines[first:last]


def subckt_span(joined, name):
    """Return the logical-line indices of the .subckt and .ends lines of one subcircuit."""
    starts = [k for k, (_, line) in enumerate(joined)
              if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.IGNORECASE)]
    if not starts:
        raise ValueError(f"no .subckt {name} in the netlist")
    if len(starts) > 1:
        raise ValueError(f".subckt {name} is defined {len(starts)} times")
    end = next((k for k in range(starts[0] + 1, len(joined))
                if re.match(r"\s*\.ends\b", joined[k][1], re.IGNORECASE)), None)
    if end is None:
        raise ValueError(f".subckt {name} has no .ends")
    return starts[0], end


def rewrite_netlist(text, shifts=None, rises=None, ammeters=False, subckt="unit_array"):
    """Rewrite the units of the array subcircuit for a gradient, a source drop or group currents.

    shifts maps each group (drain net) to its units' threshold shifts in V, each put in
    series with a unit gate. rises maps each group to its units' source rises in V, each
    put between a unit source and vssa with the bulk left on vssa. ammeters puts a 0 V
    source between each group net and its units. Return the rewritten text and
    {group: unit count}. Raise ValueError when the subcircuit is missing or twice
    defined, a line cannot be read, or a group has the wrong count.
    """
    given = [values for values in (shifts, rises) if values is not None]
    if not given:
        raise ValueError("neither gate shifts nor source rises given")
    expected = {group: len(values) for group, values in given[0].items()}
    if any({group: len(values) for group, values in other.items()} != expected for other in given[1:]):
        raise ValueError("gate shifts and source rises disagree on the groups or their sizes")

    lines = text.splitlines()
    joined = logical_lines(lines)

    start, end = subckt_span(joined, subckt)

    # collect the units by drain net
    groups = {group.lower(): group for group in expected}
    units = {group: [] for group in expected}
    for k in range(start + 1, end):
        line = strip_comment(joined[k][1])
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            raise ValueError(f"nested .subckt inside {subckt}: {line}")
        tokens = line.split()
        if not lowered.startswith("x"):
            continue
        nodes, model, parameters = model_split(tokens)
        if model.lower() != UNIT_MODEL:
            continue
        if len(nodes) != 4:
            raise ValueError(f"{UNIT_MODEL} with {len(nodes)} nodes, expected 4: {line}")

        # extraction may swap drain and source, so the group net may be on either
        drain, source = nodes[0].lower(), nodes[2].lower()
        if drain in groups and source in groups:
            raise ValueError(f"unit joins two group nets: {line}")
        if drain in groups or source in groups:
            side = 1 if drain in groups else 3
            group = groups[tokens[side].lower()]
        elif drain == GROUND and source == GROUND:
            continue
        else:
            raise ValueError(f"{UNIT_MODEL} on an unknown drain net {nodes[0]}: {line}")

        # refuse multipliers, since one instance must be one unit
        for parameter in parameters:
            name, _, value = parameter.partition("=")
            if name.lower() == "m" and value.strip() not in ("1", "1.0"):
                raise ValueError(f"unit with {parameter}, expected one instance per unit: {line}")
        units[group].append((k, tokens, side))

    # check every group's count
    wrong = [f"{group} has {len(units[group])} units, expected {expected[group]}"
             for group in expected if len(units[group]) != expected[group]]
    if wrong:
        raise ValueError("; ".join(wrong))

    # give every new node a name that the subcircuit does not use yet
    used = {token.lower() for _, line in joined[start:end] for token in strip_comment(line).split()}

    def new_node(name):
        if name in used:
            raise ValueError(f"node name {name} is already used in {subckt}")
        return name

    # rewrite the unit lines
    replaced = {}
    index = 0
    for group, members in units.items():
        for number, (k, tokens, side) in enumerate(members):
            tokens = list(tokens)
            added = []
            if shifts is not None:
                node = new_node(f"gradient_g{index}")
                added.append(f"vgradient{index} {node} {tokens[2]} dc {-shifts[group][number]:.10e}")
                tokens[2] = node
            if rises is not None:
                if tokens[4 - side].lower() != GROUND:
                    raise ValueError(f"unit source on {tokens[4 - side]}, expected {GROUND}: {' '.join(tokens)}")
                node = new_node(f"rise_s{index}")
                added.append(f"vrise{index} {node} {tokens[4 - side]} dc {rises[group][number]:.10e}")
                tokens[4 - side] = node
            if ammeters:
                tokens[side] = new_node(f"ammeter_{group}")
            replaced[k] = [" ".join(tokens)] + added
            index += 1

    # keep every other line as it was, and put the ammeters before .ends
    output = []
    for k in range(len(joined)):
        if k in replaced:
            output += replaced[k]
            continue
        if k == end and ammeters:
            output += [f"vammeter_{group} {group} ammeter_{group} 0" for group in units]
        output += lines_of(lines, joined, k)
    counts = {group: len(members) for group, members in units.items()}
    return "\n".join(output) + "\n", counts


def definitions(path, subckt, depth=0):
    """Return the files reached from path through .include that define the subcircuit."""
    if depth > INCLUDE_DEPTH:
        raise ValueError(f"{path}: includes nest deeper than {INCLUDE_DEPTH}")
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt:
            found.append(Path(path))
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = Path(path).parent / target
            if not target.is_file():
                raise ValueError(f"{path}: included file {target} is missing")
            found += definitions(target, subckt, depth + 1)
    return found


def check_inputs(header, netlist, includes=(GATE_CORE, GATE_STIMULUS)):
    """Raise ValueError when a deck input is missing or an included file brings its own array."""
    for path in (header, netlist, *includes):
        if not path.is_file():
            raise ValueError(f"{path} is missing")

    # check that the rewritten array is the only one the decks will see
    for path in includes:
        if definitions(path, "unit_array"):
            raise ValueError(f"{path} brings its own unit_array, which would hide the rewritten one")


def write_spiceinit(folder):
    """Write a start-up file with one thread and the kit's compiled models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise ValueError(f"no .osdi files under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run_deck(deck, folder, init_folder, timeout=TIMEOUT_S):
    """Run one deck in batch mode. Return a list of faults, empty when the run is clean."""
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(init_folder))
    log_path = deck.with_suffix(".log")
    print(f"running ngspice on {deck.name}", flush=True)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        return ["ngspice is not installed"]
    except subprocess.TimeoutExpired:
        return [f"{deck.name} ran past {timeout} s"]

    log = log_path.read_text(errors="replace")
    faults = [f"{deck.name}: {line}" for line in solver_faults(log)]
    faults += [f"{deck.name}: {line.strip()}" for line in log.splitlines()
               if any(text in line.lower() for text in COSIM_FAULTS)]
    if result.returncode != 0:
        faults.append(f"{deck.name}: ngspice exited with {result.returncode}")
    print(f"finished {deck.name} with {len(faults)} faults, log in {log_path}", flush=True)
    return faults


def run_decks(decks, folder, init_folder):
    """Run the decks in their order, at most PARALLEL_RUNS at once. Return {deck: faults}."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = pool.map(lambda deck: run_deck(deck, folder, init_folder), decks)
        return dict(zip(decks, results))


def bench_environment(bench, extra=()):
    """Return the header, netlist and run folder that signoff gives a command bench.

    Raise ValueError when one of them or of the extra variables is not set.
    """
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", *extra]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{bench} bench cannot run without {', '.join(missing)}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def command_deck(source, header, netlist, folder):
    """Return the text of a plain deck set up for a command run in folder.

    The signoff header and netlist are included after the title line, and every
    include of the deck is made absolute. An included file that names a project
    file as $ROOT/PATH is copied into folder with a link to that file in its
    place, since ngspice reads the deck in lower case and a command gets no
    $ROOT of its own.
    """
    source = Path(source)
    lines = source.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{source}: a deck must open with its title line")

    output = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = (source.parent / target).resolve()
            if not target.is_file():
                raise ValueError(f"{source}: included file {target} is missing")
            line = f".include {rooted_copy(target, folder)}"
        output.append(line)
    return "\n".join(output) + "\n"


def rooted_copy(path, folder):
    """Return path, or a copy of it in folder whose $ROOT names point at links in folder."""
    text = path.read_text()
    names = sorted(set(re.findall(r"\$ROOT/([\w./-]+)", text)))
    if not names:
        return path
    for name in names:
        target = ROOT / name
        if not target.is_file():
            raise ValueError(f"{path}: $ROOT/{name} is missing")
        link = Path(folder) / f"root_{target.name.lower()}"
        link.unlink(missing_ok=True)
        link.symlink_to(target)
        text = text.replace(f"$ROOT/{name}", f"./{link.name}")
    copy = Path(folder) / path.name
    copy.write_text(text)
    return copy


REFERENCE = ROOT / "benches" / "reference.sp"


def settled_reference(header, netlist, folder, init_folder, source=REFERENCE):
    """Run the reference operating point of the core at code 255 into folder/reference.txt."""
    deck = folder / "reference.sp"
    (folder / "reference.txt").unlink(missing_ok=True)
    deck.write_text(command_deck(source, header, netlist, folder))
    faults = run_deck(deck, folder, init_folder)
    if faults:
        raise ValueError("reference operating point failed: " + "; ".join(faults))
    current_p, current_n = read_reference(folder / "reference.txt")
    print(f"reference operating point: ioutp {current_p:.6e} A, ioutn {current_n:.6e} A", flush=True)


def read_reference(path):
    """Return the output currents in A of the reference operating point at code 255."""
    values = waveform.read_table(path, ["reference_p", "reference_n"])
    if len(values["reference_p"]) != 1:
        raise ValueError(f"{path}: {len(values['reference_p'])} rows, expected one operating point")
    current_p, current_n = float(values["reference_p"][0]), float(values["reference_n"][0])
    if not current_p > 0:
        raise ValueError(f"{path}: reference full scale {current_p:g} A is not positive")
    return current_p, current_n


class Session:
    """One ngspice run driven command by command, so a bench can act between analyses.

    A run keeps its mismatch draw for its whole life, which lets a trim search, the
    trims it finds and the analyses with them applied share one draw.
    """

    MARK = "end_of_command"

    def __init__(self, deck, folder, init_folder, log_path, timeout=TIMEOUT_S, tolerated=None):
        environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(init_folder))
        self.timeout = timeout
        self.tolerated = re.compile(tolerated) if tolerated else None
        self.kept = []
        self.log = open(log_path, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise ValueError("ngspice is not installed") from None
        try:
            self.command("echo deck loaded")
        except ValueError:
            self.close()
            raise

    def command(self, text):
        """Run one or more control lines and return what ngspice printed.

        Raise ValueError when ngspice ends, runs past the time-out, reports an
        error, or falls back in an operating point or a time step. A line that
        matches the session's tolerated pattern is no fault: it is kept in
        self.kept for the bench to judge.
        """
        self.process.stdin.write(text + f"\necho {self.MARK}\n")
        self.process.stdin.flush()
        output = []
        timer = threading.Timer(self.timeout, self.process.kill)
        timer.start()
        try:
            while True:
                line = self.process.stdout.readline()
                if not line:
                    raise ValueError(f"ngspice ended during: {text.splitlines()[0]}")
                self.log.write(line)
                if line.strip() == self.MARK:
                    break
                output.append(line)
        finally:
            timer.cancel()
        self.log.flush()
        if self.tolerated:
            self.kept += [line.strip() for line in output if self.tolerated.search(line)]
            output = [line for line in output if not self.tolerated.search(line)]
        printed = "".join(output)
        faults = solver_faults(printed) + [line.strip() for line in output
                                           if line.lower().startswith("error") or "no such command" in line.lower()]
        if faults:
            raise ValueError(f"ngspice fault during {text.splitlines()[0]}: {faults[0]}")
        return printed

    def values(self, names):
        """Print each vector or device quantity and return {name: value}."""
        text = self.command("\n".join(f"print {name}" for name in names))
        found = {}
        for line in text.splitlines():
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise ValueError(f"ngspice printed no value for {missing[0]}")
        return {name: found[name.lower()] for name in names}

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
