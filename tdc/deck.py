import os
import re
import resource
import subprocess
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "tdc_ctrl.vvp"


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner and files that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name[8:].lower(): os.environ[name] for name in names}


def kit_subcircuits(text, defined):
    """The kit cells that text instantiates and defined lacks, with the kit cells under them."""
    library = {}
    for part in re.split(r"(?im)^\.subckt\s+", KIT_CELLS.read_text())[1:]:
        name = part.split(None, 1)[0].lower()
        library[name] = ".subckt " + part[: re.search(r"(?im)^\.ends.*$", part).end()]
    wanted, found = set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", text)), {}
    while wanted:
        name = wanted.pop().lower()
        if name in found or name in defined:
            continue
        if name not in library:
            raise SimulationError(f"the kit has no cell {name}")
        found[name] = library[name]
        wanted |= set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", library[name])) - {name}
    return "\n".join(found.values())


def top_level(folder, netlist_text):
    """cells/ulltick.spice for a run folder, with the control's build linked in and missing kit cells added."""
    if not VVP.exists():
        raise SimulationError(f"{VVP} is missing: run make rtl")
    link = Path(folder) / "tdc_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    text = (ROOT / "cells" / "ulltick.spice").read_text()
    text = re.sub(r"\$ROOT/build/tdc_ctrl\.vvp|\$\{ROOT\}/build/tdc_ctrl\.vvp", "./tdc_ctrl.vvp", text)
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text + "\n" + text)}
    return text + "\n" + kit_subcircuits(text, defined) + "\n"


def wire_loads(path=ROOT / "cells" / "ulltick.spice"):
    """{net: capacitor value} of the wires between the blocks, as cells/ulltick.spice gives them."""
    loads = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("Cw"):
            continue
        words = line.split("$")[0].split()
        if len(words) != 4 or words[2] != "VSS" or not re.fullmatch(r"\d+(\.\d+)?f", words[3]):
            raise SimulationError(f"{path}: a wire load that cannot be read: {line}")
        loads[words[1].lower()] = words[3]
    if not loads:
        raise SimulationError(f"{path} gives no wire loads")
    return loads


def load_lines(nets, path=ROOT / "cells" / "ulltick.spice"):
    """Capacitors to ground that give a block bench the macro's loads on these nets."""
    loads = wire_loads(path)
    missing = [net for net in nets if net not in loads]
    if missing:
        raise SimulationError(f"{path} has no wire load on {', '.join(missing)}")
    return "\n".join(f"cw{net} {net} 0 {loads[net]}" for net in nets)


def run(folder, name, text):
    """Run a deck with ngspice on one thread; return its log and the CPU seconds it took."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = log_path.read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                           r"Too (few|many) parameters|Unable to open|mismatched XSPICE", line)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed on {deck}: {(errors or [f'exit code {done.returncode}'])[0]}")
    return log, cpu


def read_table(path, columns):
    """Columns of a wrdata file: time and each vector, as lists."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise SimulationError(f"{path}: a row of {len(words)} numbers, not {2 * columns}")
        rows.append([float(word) for word in words])
    if not rows:
        raise SimulationError(f"{path} is empty")
    return [[row[0] for row in rows]] + [[row[2 * column + 1] for row in rows] for column in range(columns)]
