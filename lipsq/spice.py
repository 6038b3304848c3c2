"""ngspice runs for Lipsq benches."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lipsq.limits.toml"
CROSSINGS = ROOT / "lipsq" / "crossings.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
VERILOG_A = ROOT / "build" / "va"
# Outputs of decks that two benches run alike, kept by the content of the deck
CACHE = ROOT / "build" / "cache" / "ngspice"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Lines of an ngspice log that void a run. ngspice exits 0 after most of them.
FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"no convergence|could not|unknown (model|subckt|device)|"
    r"too few nodes|can't find",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


def corners():
    """Sign-off corners from the locked limits, then the crossings run outside CI."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for corner in data["corner"]:
            if corner["name"] in found:
                raise SpiceError(f"corner {corner['name']} is defined twice")
            found[corner["name"]] = corner
    return found


def signoff_corners():
    """The three corners that the sign-off runs."""
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def corners_vdd(corner_name):
    if os.environ.get("SIGNOFF_VDD") and os.environ.get("SIGNOFF_CORNER") == corner_name:
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[corner_name]["vdd"])


def header(corner_name, seed=1, temperature=None):
    """Corner header equal in content to the one that signoff writes.

    A temperature other than the corner's serves the crossing runs outside
    the sign-off.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if temperature is None:
            return text
        text, count = re.subn(r"^\.temp\s+\S+$", f".temp {temperature}", text, flags=re.MULTILINE)
        if count != 1:
            raise SpiceError("the corner header has no single .temp line")
        return text
    corner = dict(corners()[corner_name])
    if temperature is not None:
        corner["temp"] = temperature
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [
        f"* {corner_name}",
        f".include {model}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def netlist(cells):
    """Leaf subcircuits, from signoff's netlist when it gave one."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells)


def levels(names):
    """Level files, which only instantiate leaf blocks."""
    return "\n".join(f".include {ROOT / 'circuits' / name}.sp" for name in names)


def write_spiceinit(folder, osdi=()):
    libraries = [OSDI, *[Path(path) for path in osdi]]
    for library in libraries:
        if not library.is_file():
            raise SpiceError(f"missing compiled model {library}")
    lines = [f"osdi {library}" for library in libraries] + ["set num_threads=1"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(text):
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SpiceError("ngspice reported: " + " | ".join(bad[:5]))


def run_timed(deck_text, folder, name="deck", osdi=(), cache=False):
    """Run one deck in batch mode; return its log and the CPU seconds of ngspice.

    With cache, a deck equal to one run before (see deck_key) is not run
    again: its outputs are copied into the folder and the CPU time is 0. A
    deck that is being run by another bench at the same time is waited for.
    """
    if cache:
        return _cached_run(deck_text, Path(folder), name, osdi)
    return _run(deck_text, Path(folder), name, osdi)


def _run(deck_text, folder, name, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(folder / f"{name}.out", "w") as output:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name, "-o", log.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=output,
            stderr=subprocess.STDOUT,
        )
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text() if log.is_file() else ""
    text += (folder / f"{name}.out").read_text()
    check_log(text)
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def file_digest(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"the deck reads {path}, which is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def simulator_digest():
    """Digest of the ngspice binary on the PATH, for keys of kept outputs."""
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise SpiceError("ngspice is not on the PATH")
    return file_digest(Path(simulator).resolve())


def shunted(text):
    """The same deck with 1 GOhm instead of 1 TOhm from every node to ground."""
    if text.count("rshunt=1e12") != 1:
        raise SpiceError("the deck has no single rshunt option to raise")
    return text.replace("rshunt=1e12", "rshunt=1e9")


def used_lines(deck_text):
    """The deck's lines less comments and less the subcircuits that nothing instantiates.

    signoff hands every bench the netlist of all its cells, so a ring deck
    also holds the detector. Leaving out what the deck never instantiates
    lets a run whose own circuit is unchanged be found again. A deck that
    nests subcircuits or instantiates an unknown one is kept whole.
    """
    lines = []
    for line in deck_text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    blocks, top, current = {}, [], None
    for line in lines:
        words = line.split()
        directive = words[0].lower() if words else ""
        if directive == ".subckt":
            if current is not None or len(words) < 2:
                return lines
            current = words[1].lower()
            blocks[current] = [line]
        elif directive == ".ends":
            if current is None:
                return lines
            blocks[current].append(line)
            current = None
        elif current is not None:
            blocks[current].append(line)
        else:
            top.append(line)
    if current is not None:
        return lines

    def instantiated(block):
        names = set()
        for line in block:
            words = line.split()
            if words and words[0][0] in "xX":
                targets = [word for word in words[1:] if "=" not in word]
                if not targets:
                    raise SpiceError(f"an instance names no subcircuit: {line.strip()}")
                names.add(targets[-1].lower())
        return names

    wanted, queue = set(), list(instantiated(top))
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in blocks:
            return lines
        wanted.add(name)
        queue.extend(instantiated(blocks[name][1:-1]))
    kept = list(top)
    for name, block in blocks.items():
        if name in wanted:
            kept.extend(block)
    return kept


def deck_key(deck_text, name, osdi=()):
    """Digest of all that a run's outputs depend on.

    That is the deck as used_lines gives it, the output name, the content of
    every compiled model and of every file that the deck includes (not its
    path), and the simulator itself. A deck that names any other file (a
    cosimulation library, a waveform source) is not cached, because its
    content is not in the key.
    """
    digest = hashlib.sha256()
    keyed = []
    for line in used_lines(deck_text):
        lower = line.strip().lower()
        if re.search(r"simulation\s*=|\bfile\s*=|^(load|source|codemodel|osdi)\s", lower):
            raise SpiceError(f"a cached deck may read no outside file: {line.strip()}")
        if lower.startswith((".include", ".lib", ".inc")):
            # an included file counts by its content, wherever the project lies
            parts = line.split()
            if len(parts) < 2:
                raise SpiceError(f"an include line names no file: {line.strip()}")
            line = " ".join([parts[0], file_digest(parts[1].strip("'\"")), *parts[2:]])
        keyed.append(line)
    digest.update("\n".join(keyed).encode())
    digest.update(name.encode())
    for library in [OSDI, *[Path(path) for path in osdi]]:
        digest.update(file_digest(library).encode())
    digest.update(simulator_digest().encode())
    return digest.hexdigest()


def _cached_run(deck_text, folder, name, osdi):
    key = deck_key(deck_text, name, osdi)
    CACHE.mkdir(parents=True, exist_ok=True)
    entry = CACHE / key
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            meta = json.loads((entry / "meta.json").read_text())
            files = [str(item) for item in meta["files"]]
            if any(not (entry / item).is_file() for item in files):
                raise ValueError("a file of the entry is missing")
        except (OSError, ValueError, KeyError, TypeError):
            shutil.rmtree(entry, ignore_errors=True)
            text, cpu = _run(deck_text, folder, name, osdi)
            _store(entry, folder, name, cpu)
            return text, cpu
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)
    (folder / f"{name}.sp").write_text(deck_text)
    for item in files:
        shutil.copyfile(entry / item, folder / item)
    log = folder / f"{name}.log"
    text = (log.read_text() if log.is_file() else "") + (folder / f"{name}.out").read_text()
    check_log(text)
    return text, 0.0


def _store(entry, folder, name, cpu):
    """Keep the outputs of a run that passed, written whole or not at all."""
    ignored = {".spiceinit", f"{name}.sp"}
    files = sorted(path.name for path in folder.iterdir() if path.is_file() and path.name not in ignored)
    partial = entry.with_name(entry.name + f".part{os.getpid()}")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    for item in files:
        shutil.copyfile(folder / item, partial / item)
    (partial / "meta.json").write_text(json.dumps({"files": files, "cpu_s": cpu}))
    os.replace(partial, entry)


def run(deck_text, folder, name="deck", osdi=()):
    """Run one deck in batch mode and return its log text."""
    return run_timed(deck_text, folder, name, osdi)[0]


def main(argv):
    """Run a block deck: rundeck DECK CORNER CELL [CELL ...]."""
    if len(argv) < 3:
        print("usage: python3 -m lipsq.spice DECK CORNER CELL [CELL ...]", file=sys.stderr)
        return 2
    deck, corner, cells = Path(argv[0]), argv[1], argv[2:]
    body = deck.read_text()
    title, _, rest = body.partition("\n")
    text = "\n".join([title, header(corner), netlist(cells), rest])
    folder = ROOT / "build" / "benches" / f"{deck.stem}.{corner}"
    try:
        log = run(text, folder, deck.stem)
    except SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if "=" in line and not line.startswith(("*", "Note", "Warning")):
            print(line.strip())
    print(f"log in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
