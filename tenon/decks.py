# ----------------------------------------------------------------------------
# decks.py               bench decks run at the sign-off corner
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)", re.IGNORECASE)


def kit_cells(names, library):
    """The kit's standard-cell subcircuits of these names, as SPICE text.
    The sign-off netlist carries only the project's own cells."""
    text = Path(library).read_text()
    found = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ValueError(f"{name} is not in {library}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def compose(deck, header, netlist, root, library=None):
    """One deck at the corner: the sign-off header and cells, then the
    bench's own lines. A parameter that the header sets (a corner or a
    swept value) replaces the deck's own .param line of that name."""
    header_lines = Path(header).read_text().splitlines()
    fixed = {match.group(1).lower() for match in map(PARAM.match, header_lines) if match}

    body = Path(deck).read_text().splitlines()
    if not body:
        raise ValueError(f"{deck} is empty")
    title = body[0]
    kept = []
    used = set(KIT_CELL.findall("\n".join(body)))
    for line in body[1:]:
        match = PARAM.match(line)
        if match and match.group(1).lower() in fixed:
            continue
        include = INCLUDE.match(line)
        if include:
            used |= set(KIT_CELL.findall((Path(root) / include.group(1)).read_text()))
        kept.append(line.replace("$ROOT", str(root)))
    cells = [f".include {netlist}"]
    if used:
        if library is None:
            raise ValueError(f"{deck} uses kit cells ({', '.join(sorted(used))}) and no library is given")
        kit = Path(netlist).with_name("kit_cells.spice")
        kit.write_text(kit_cells(used, library))
        cells.append(f".include {kit}")
    return "\n".join([title] + header_lines[1:] + cells + kept) + "\n"


MEASURE = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)


def run(text, folder, name, may_fail=()):
    """Run one deck in batch mode and return its log. An ngspice error or
    a non-zero exit fails, except a failed measure that the deck's own
    search expects (may_fail)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {name}; see {folder / name}.log")
    errors = [line for line in log.splitlines() if ERROR.match(line)
              and not (MEASURE.match(line) and MEASURE.match(line).group(1) in may_fail)]
    if errors:
        raise RuntimeError(f"ngspice reported errors on {name}: {errors[0].strip()}")
    return log
