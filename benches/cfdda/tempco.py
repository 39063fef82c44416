"""CFDDA benches with the xhigh_po body's temperature coefficient written back in."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "design" / "cfdda"))
from mcstats import NUMBER  # noqa: E402

KIT = "sky130_fd_pr__res_xhigh_po"
KIT_0P69 = KIT + "_0p69"
COPY = "tempco_res_xhigh_po"
COPY_0P69 = COPY + "_0p69"
RENAMES = {KIT: COPY, KIT_0P69: COPY_0P69}
COUNT_NAMES = {KIT: "renamed_generic", KIT_0P69: "renamed_0p69"}

FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)")

# what voids a run, as signoff judges it
ERRORS = [re.compile(p, re.I) for p in [
    r"^\s*error\b",
    r"\bfatal\b",
    r"^\s*meas\b.*\bfailed",
    r"checkvalid",
    r"no such vector",
    r"timestep too small",
    r"due to error",
    r"aborted",
    r"undefined parameter",
    r"unknown subckt",
    r"no simulations run",
    r"cannot compute",
    r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?(?:nan|inf)",
]]

# signoff's run settings, and tempco_subset, under which the gain and trim decks run only the
# gains and codes that the tempco rows read
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
set tempco_subset
"""


class TempcoError(Exception):
    pass


# SPICE text
def statements(lines):
    """(first, last) physical line indices of each statement, '+' lines and the comments
    between them joined to the line they continue."""
    spans = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and spans:
            spans[-1][1] = index
        else:
            spans.append([index, index])
    return spans


def joined(lines, span):
    first, last = span
    parts = [lines[first].strip()]
    for line in lines[first + 1:last + 1]:
        stripped = line.strip()
        if stripped.startswith("+"):
            parts.append(stripped[1:].strip())
    return " ".join(part for part in parts if part)


def include_path(statement, base):
    match = re.match(r"""(?i)\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", statement)
    if not match:
        return None
    path = Path(next(group for group in match.groups() if group))
    return path if path.is_absolute() else base / path


def is_include(statement):
    return re.match(r"(?i)\.inc(?:lude)?\s", statement) is not None


# the kit's files behind the header
def kit_files(header):
    header = Path(header)
    if not header.is_file():
        raise TempcoError(f"{header}: the header does not exist")
    seen = []

    def walk(path, parent):
        if not path.is_file():
            raise TempcoError(f"{path}, included by {parent}: no such file")
        resolved = path.resolve()
        if resolved in seen:
            return
        seen.append(resolved)
        lines = path.read_text(errors="replace").splitlines()
        for span in statements(lines):
            statement = joined(lines, span)
            if is_include(statement):
                target = include_path(statement, path.parent)
                if target is None:
                    raise TempcoError(f"{path}: unparsed include: {statement}")
                walk(target, path)

    # the header is the walk's first file, and holds no model of its own
    walk(header, None)
    return seen[1:]


def subcircuit(files, name):
    """The lines of .subckt NAME to its .ends, from the one file that defines it."""
    opening = re.compile(rf"(?i)^\s*\.subckt\s+{re.escape(name)}(?=\s|$)")
    found = []
    for path in files:
        lines = path.read_text(errors="replace").splitlines()
        for index, line in enumerate(lines):
            if opening.match(line):
                found.append((path, index, lines))
    if not found:
        raise TempcoError(f"no file that the header includes defines .subckt {name}")
    if len(found) > 1:
        where = ", ".join(f"{path}:{index + 1}" for path, index, _ in found)
        raise TempcoError(f".subckt {name} is defined more than once: {where}")
    path, first, lines = found[0]
    for index in range(first + 1, len(lines)):
        if re.match(r"(?i)\s*\.subckt\b", lines[index]):
            raise TempcoError(f"{path}:{first + 1}: .subckt {name} holds another .subckt")
        if re.match(r"(?i)\s*\.ends\b", lines[index]):
            return path, lines[first:index + 1]
    raise TempcoError(f"{path}:{first + 1}: .subckt {name} has no .ends")


def renamed_ends(lines, old, new):
    """The subcircuit's .subckt and .ends lines under the new name."""
    out = list(lines)
    out[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){re.escape(old)}(?=\s|$)", rf"\g<1>{new}", out[0])
    ends = re.match(rf"(?i)^(\s*\.ends)(?:\s+{re.escape(old)})?\s*$", out[-1])
    if not ends:
        raise TempcoError(f".subckt {old} ends in an unexpected line: {out[-1].strip()}")
    out[-1] = f"{ends.group(1)} {new}"
    return out


def model_parameters(text, where):
    body = text.strip()
    if body.startswith("(") and body.endswith(")"):
        body = body[1:-1]
    pattern = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}()=]+)")
    parameters = {}
    for match in pattern.finditer(body):
        key = match.group(1).lower()
        if key in parameters:
            raise TempcoError(f"{where}: {key} is given twice")
        parameters[key] = match.group(2)
    if pattern.sub("", body).strip():
        raise TempcoError(f"{where}: unparsed model parameters: {text.strip()}")
    return parameters


def coefficient_term(parameters, where):
    values = {}
    for key in ("tc1", "tc2", "tnom"):
        if key not in parameters:
            raise TempcoError(f"{where}: the model line gives no {key}")
        value = parameters[key]
        if value.startswith("{"):
            value = value[1:-1].strip()
            if not value:
                raise TempcoError(f"{where}: {key} is empty")
        elif not re.fullmatch(NUMBER, value):
            raise TempcoError(f"{where}: {key} = {value} is not a number")
        values[key] = f"({value})"
    delta = f"(temper - {values['tnom']})"
    return f"(1 + {values['tc1']}*{delta} + {values['tc2']}*{delta}**2)"


def restored_generic(path, lines):
    spans = statements(lines)
    bodies = [span for span in spans if re.match(r"(?i)\s*rbody\s", lines[span[0]])]
    if len(bodies) != 1:
        raise TempcoError(f"{path}: .subckt {KIT} has {len(bodies)} rbody lines, expected one")
    body = bodies[0]
    statement = joined(lines, body)
    match = re.fullmatch(r"(?is)(rbody\s+\S+\s+\S+\s+(\S+)\s+r\s*=\s*)\{([^{}]+)\}\s*", statement)
    if not match:
        raise TempcoError(f"{path}: rbody is not 'rbody N1 N2 MODEL r = {{...}}': {statement}")
    head, model, expression = match.groups()

    cards = [span for span in spans
             if re.match(rf"(?i)\s*\.model\s+{re.escape(model)}\s", joined(lines, span))]
    if len(cards) != 1:
        raise TempcoError(f"{path}: .subckt {KIT} has {len(cards)} .model {model} lines, "
                          f"expected one")
    card = joined(lines, cards[0])
    card_match = re.fullmatch(rf"(?is)\.model\s+{re.escape(model)}\s+r\b(.*)", card)
    if not card_match:
        raise TempcoError(f"{path}: .model {model} is not a resistor model: {card}")
    where = f"{path}: .model {model}"
    term = coefficient_term(model_parameters(card_match.group(1), where), where)

    first, last = body
    restored = [f"{head}{{({expression.strip()})", f"+ *{term}}}"]
    out = lines[:first] + restored + lines[last + 1:]
    return renamed_ends(out, KIT, COPY)


def restored_subcircuits(header):
    """Text of the copy of the kit's xhigh_po with its card's coefficient, and its 0p69
    wrapper, from the kit files that the header includes."""
    files = kit_files(header)
    generic_path, generic = subcircuit(files, KIT)
    wrapper_path, wrapper = subcircuit(files, KIT_0P69)

    inner, counts = rename_instances("\n".join(wrapper[1:-1]), {KIT: COPY})
    if counts[KIT] != 1 or counts[KIT_0P69] != 0:
        raise TempcoError(f"{wrapper_path}: .subckt {KIT_0P69} does not call {KIT} once")
    wrapper = renamed_ends([wrapper[0]] + inner.splitlines() + [wrapper[-1]], KIT_0P69, COPY_0P69)

    return "\n".join([f"* {KIT} from {generic_path}, with its body's temperature coefficient",
                      *restored_generic(generic_path, generic),
                      "",
                      f"* {KIT_0P69} from {wrapper_path}",
                      *wrapper,
                      ""])


# the cell netlist
def tokens(statement):
    return re.sub(r"\s*=\s*", "=", statement).split()


def rename_instances(text, renames=RENAMES):
    """The text with every instance of the kit names pointed at the copies, and the count
    of each; an element that names any other xhigh_po left in it fails."""
    lines = text.splitlines()
    counts = {KIT: 0, KIT_0P69: 0}
    out = []
    done = 0
    for first, last in statements(lines):
        statement = joined(lines, [first, last])
        out.extend(lines[done:first])
        done = last + 1
        words = tokens(statement)
        if statement[0] in "xX" and len(words) > 1:
            parameters = next((i for i, word in enumerate(words)
                               if "=" in word or word.lower() == "params:"), len(words))
            model = words[parameters - 1].lower()
            if parameters > 1 and model in renames:
                counts[model] += 1
                words[parameters - 1] = renames[model]
                out.append(" ".join(words))
                continue
        out.extend(lines[first:last + 1])
    out.extend(lines[done:])
    renamed = "\n".join(out) + ("\n" if text.endswith("\n") else "")
    check_left(renamed)
    return renamed, counts


def check_left(text):
    lines = text.splitlines()
    left = []
    for span in statements(lines):
        statement = joined(lines, span)
        words = re.split(r"[\s=(){}',\"]+", statement)
        if statement.startswith("."):
            if re.match(r"(?i)\.(subckt|ends)\s", statement) and any(
                    word.lower().startswith(KIT) for word in words[1:2]):
                left.append(statement)
            if re.match(r"(?i)\.(inc|include|lib)\s", statement):
                raise TempcoError(f"the netlist includes another file, whose instances the "
                                  f"swap would not see: {statement}")
            continue
        if any(word.lower().startswith(KIT) for word in words):
            left.append(statement)
    if left:
        raise TempcoError("xhigh_po left under a kit name:\n  " + "\n  ".join(left))


# decks
def expanded(lines, base, root):
    """Lines with $ROOT replaced and the project's own includes written in, as signoff
    writes them."""
    out = []
    for line in lines:
        line = line.replace("$ROOT", root)
        if re.match(r"(?i)\s*\.end\s*$", line):
            break
        target = include_path(line.strip(), base) if is_include(line.strip()) else None
        if target is not None and target.resolve().is_relative_to(Path(root).resolve()):
            if not target.is_file():
                raise TempcoError(f"{target}: an included file that does not exist")
            out.append(f"* {target}")
            out.extend(expanded(target.read_text().splitlines(), target.parent, root))
            continue
        out.append(line)
    return out


def assemble(deck, header, subcircuits, netlist, root, corner):
    body = expanded(Path(deck).read_text().splitlines()[1:], Path(deck).parent, root)
    kit_lines = [line.strip() for line in body if not line.lstrip().startswith("*")
                 and re.search(rf"(?i)(^|[\s=]){KIT}", line)]
    if kit_lines:
        raise TempcoError(f"{deck}: the deck names xhigh_po itself, which the swap leaves "
                          f"flat:\n  " + "\n  ".join(kit_lines))
    return "\n".join([f"* tempco {Path(deck).stem} at {corner}",
                      Path(header).read_text().rstrip("\n"),
                      f".include {subcircuits}",
                      f".include {netlist}",
                      *body,
                      ".end",
                      ""])


def read_log(log, name):
    text = Path(log).read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if any(pattern.search(line) for pattern in ERRORS)]
    if errors:
        raise TempcoError(f"{name}: ngspice reports (see {log}):\n  " + "\n  ".join(errors[:20]))
    figures = [match.groups() for match in map(FIGURE.match, text.splitlines()) if match]
    if not figures:
        raise TempcoError(f"{name}: the deck printed no figures (see {log})")
    return figures


def run_deck(deck, header, subcircuits, netlist, root, folder, corner):
    name = Path(deck).stem
    if not Path(deck).is_file():
        raise TempcoError(f"{deck}: no such deck")
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
    (folder / "run.sp").write_text(assemble(deck, header, subcircuits, netlist, root, corner))
    log = folder / "run.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, HOME=str(folder)))
    if result.returncode != 0:
        raise TempcoError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return [(f"{name}_{figure}", value) for figure, value in read_log(log, name)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TempcoError(f"${name} is not set; signoff runs this as a command bench")
    return value


def main(decks):
    if not decks:
        raise TempcoError("no deck named")
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    root = os.getcwd()

    subcircuits = folder / "tempco.spice"
    subcircuits.write_text(restored_subcircuits(header))

    if not netlist.is_file():
        raise TempcoError(f"{netlist}: the netlist does not exist")
    renamed, counts = rename_instances(netlist.read_text())
    renamed_netlist = folder / "cells_tempco.spice"
    renamed_netlist.write_text(renamed)

    figures = [(COUNT_NAMES[KIT_0P69], counts[KIT_0P69]), (COUNT_NAMES[KIT], counts[KIT])]
    for deck in decks:
        figures += run_deck(deck, header, subcircuits, renamed_netlist, root, folder, corner)
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TempcoError, OSError) as error:
        print(f"tempco: {error}", file=sys.stderr)
        sys.exit(1)
