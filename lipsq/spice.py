"""ngspice runs for Lipsq benches."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lipsq.limits.toml"
CROSSINGS = ROOT / "lipsq" / "crossings.toml"
VERILOG_A = ROOT / "build" / "va"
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


def kit_root():
    """The folder of the installed PDKs, from PDK_ROOT."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds asap7")
    return Path(value)


def osdi_library():
    """The compiled BSIM-CMG model of ASAP7."""
    return kit_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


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
    model = kit_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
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
    libraries = [osdi_library(), *[Path(path) for path in osdi]]
    for library in libraries:
        if not library.is_file():
            raise SpiceError(f"missing compiled model {library}")
    lines = [f"osdi {library}" for library in libraries] + ["set num_threads=1"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(text):
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SpiceError("ngspice reported: " + " | ".join(bad[:5]))


def run_timed(deck_text, folder, name="deck", osdi=()):
    """Run one deck in batch mode; return its log and the CPU seconds of ngspice."""
    folder = Path(folder)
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


def last_point(path):
    """Every vector of an ASCII raw file at its last point, by name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no state written in {path.parent}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise SpiceError(f"state file {path} is garbled") from error
    numbers = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(numbers) < count or len(numbers) % count:
        raise SpiceError(f"state file {path} is cut short")
    try:
        return {name: float(value) for name, value in zip(names, numbers[-count:])}
    except ValueError as error:
        raise SpiceError(f"state file {path} is garbled") from error


def shunted(text):
    """The same deck with 1 GOhm instead of 1 TOhm from every node to ground."""
    if text.count("rshunt=1e12") != 1:
        raise SpiceError("the deck has no single rshunt option to raise")
    return text.replace("rshunt=1e12", "rshunt=1e9")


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
