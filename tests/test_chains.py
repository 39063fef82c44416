import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design", "cfdda"))
import chains  # noqa: E402


def test_the_netlist_s_chains_are_what_the_sizes_give():
    assert chains.main(["--check"]) == 0


def test_a_chain_runs_from_its_first_node_to_its_last_through_its_own_nodes():
    sizes = {"bias": {"rb": {"model": "m", "l": 122.0, "segments": 3}}}
    assert chains.chain_lines("RB", sizes) == [
        "XRB1 RS RB1 VSS m l=122", "XRB2 RB1 RB2 VSS m l=122", "XRB3 RB2 VSS VSS m l=122"]
    sizes["bias"]["rb"]["segments"] = 1
    assert chains.chain_lines("RB", sizes) == ["XRB1 RS VSS VSS m l=122"]


def test_a_netlist_that_differs_from_the_sizes_fails_the_check(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(open(chains.SIZES).read().replace("segments = 101", "segments = 100"))
    assert chains.main(["--check", "--sizes", str(sizes)]) == 1


def test_a_missing_block_or_a_bad_count_fails(tmp_path):
    netlist = tmp_path / "cfdda.spice"
    netlist.write_text(open(chains.NETLIST).read().replace("* chain RB", "* RB"))
    assert chains.main(["--check", "--netlist", str(netlist)]) == 2
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(open(chains.SIZES).read().replace("segments = 101", "segments = 0"))
    assert chains.main(["--check", "--sizes", str(sizes)]) == 2
    assert chains.main(["--check", "--sizes", str(tmp_path / "none.toml")]) == 2
