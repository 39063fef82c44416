"""signoff/pending against the CFDDA's views and studies and the next release's blocks."""
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PENDING = os.path.join("signoff", "pending")

# each project row, and what ends it: a file in the tree or a target of the Makefile
ITEMS = {
    "views:cfdda_symbol": ("file", "design/cfdda/cfdda.sym"),
    "views:cfdda_lef": ("file", "lef/cfdda.lef"),
    "views:cfdda_veriloga": ("file", "design/cfdda/cfdda.va"),
    "views:cfdda_model_comparison": ("file", "design/cfdda/compare_model.py"),
    "views:cfdda_datasheet": ("file", "doc/cfdda_datasheet.rst"),
    "studies:cfdda_crossings": ("target", "crossings"),
    "miller:*": ("file", "signoff/miller.toml"),
    "folded_cascode:*": ("file", "signoff/folded_cascode.toml"),
    "oscillator:*": ("file", "signoff/oscillator.toml"),
}


class PendingError(Exception):
    pass


def read_rows(path):
    """the rows of a pending file as {key: reason}"""
    if not os.path.isfile(path):
        raise PendingError(f"{path} is missing")
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            parts = text.split(None, 1)
            if len(parts) < 2 or ":" not in parts[0]:
                raise PendingError(f"{path}:{number}: no key and reason in {text!r}")
            if parts[0] in rows:
                raise PendingError(f"{path}:{number}: {parts[0]} is listed twice")
            rows[parts[0]] = parts[1]
    return rows


def built(root, kind, what):
    if kind == "file":
        return os.path.isfile(os.path.join(root, what))
    makefile = os.path.join(root, "Makefile")
    if not os.path.isfile(makefile):
        raise PendingError(f"{makefile} is missing")

    # a rule's line, not a recipe, a variable or a special target such as .PHONY
    with open(makefile) as handle:
        for line in handle:
            head, colon, tail = line.partition(":")
            if colon and not tail.startswith("=") and not head.startswith((".", "\t", "#")) \
                    and what in head.split():
                return True
    return False


def pending_errors(root):
    rows = read_rows(os.path.join(root, PENDING))
    errors = []
    for key, (kind, what) in ITEMS.items():
        done = built(root, kind, what)
        if done and key in rows:
            errors.append(f"{key} is still listed, but {what} exists")
        elif not done and key not in rows:
            errors.append(f"{key} is not listed, and {what} does not exist")
        elif not done and "plan step" not in rows[key]:
            errors.append(f"{key}: the reason names no plan step")

    # every other row belongs to a configuration of signoff
    for key in rows:
        name = key.split(":")[0]
        if key not in ITEMS and not os.path.isfile(os.path.join(root, "signoff", name + ".toml")):
            errors.append(f"{key} is neither a project row nor under a configuration")
    return errors


def test_the_pending_list_holds_every_view_and_block_not_built_yet():
    assert pending_errors(ROOT) == []


@pytest.fixture
def tree(tmp_path):
    """a tree with the pending list and the Makefile of this one, and no view built"""
    for name in (PENDING, "Makefile", "signoff/cfdda.toml", "signoff/aucor.toml"):
        os.makedirs(tmp_path / os.path.dirname(name), exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), tmp_path / name)
    for kind, what in ITEMS.values():
        assert not built(tmp_path, kind, what), what
    return tmp_path


def build(root, kind, what):
    if kind == "file":
        os.makedirs(root / os.path.dirname(what), exist_ok=True)
        (root / what).write_text("")
    else:
        with open(root / "Makefile", "a") as handle:
            handle.write(f"\n{what}:\n\t@true\n")


def drop_row(root, key):
    path = root / PENDING
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split(None, 1)[:1] != [key]]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))


def test_the_copied_tree_passes(tree):
    assert pending_errors(tree) == []


@pytest.mark.parametrize("key", ITEMS)
def test_a_built_view_with_its_row_gone_passes(tree, key):
    build(tree, *ITEMS[key])
    drop_row(tree, key)
    assert pending_errors(tree) == []


@pytest.mark.parametrize("key", ITEMS)
def test_a_built_view_whose_row_stays_fails(tree, key):
    build(tree, *ITEMS[key])
    assert pending_errors(tree) == [f"{key} is still listed, but {ITEMS[key][1]} exists"]


@pytest.mark.parametrize("key", ITEMS)
def test_a_missing_view_without_its_row_fails(tree, key):
    drop_row(tree, key)
    assert pending_errors(tree) == [f"{key} is not listed, and {ITEMS[key][1]} does not exist"]


def test_a_reason_without_the_plan_step_fails(tree):
    path = tree / PENDING
    path.write_text(path.read_text().replace("(plan step 7)\nfolded", "(step 7)\nfolded"))
    assert pending_errors(tree) == ["miller:*: the reason names no plan step"]


def test_a_row_that_is_neither_a_project_row_nor_under_a_configuration_fails(tree):
    with open(tree / PENDING, "a") as handle:
        handle.write("views:cfdda_schematic  tool: a row that no item of the test knows\n")
    assert pending_errors(tree) == [
        "views:cfdda_schematic is neither a project row nor under a configuration"]


@pytest.mark.parametrize("line", ["crossings-old:", ".PHONY: crossings", "crossings := 1",
                                  "\tcrossings: x", "# crossings:"])
def test_a_target_is_only_a_rule_of_that_name(tree, line):
    with open(tree / "Makefile", "a") as handle:
        handle.write(line + "\n")
    assert not built(tree, "target", "crossings")


def test_a_rule_among_several_targets_counts(tree):
    with open(tree / "Makefile", "a") as handle:
        handle.write("mc500 crossings: build/venv/ready\n")
    assert built(tree, "target", "crossings")


def test_a_missing_pending_list_or_makefile_fails(tree):
    os.remove(tree / "Makefile")
    with pytest.raises(PendingError, match="Makefile is missing"):
        pending_errors(tree)
    os.remove(tree / PENDING)
    with pytest.raises(PendingError, match="pending is missing"):
        pending_errors(tree)


@pytest.mark.parametrize("line, message", [
    ("views:cfdda_symbol\n", "no key and reason"),
    ("the symbol is not drawn yet\n", "no key and reason"),
    ("miller:*  tool: listed again (plan step 7)\n", "listed twice"),
])
def test_a_garbled_or_doubled_row_fails(tree, line, message):
    with open(tree / PENDING, "a") as handle:
        handle.write(line)
    with pytest.raises(PendingError, match=message):
        pending_errors(tree)
