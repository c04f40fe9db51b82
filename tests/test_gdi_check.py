"""GDI pair map and receiver rule"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edpal.check import gdi

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gdi"
MAP = ROOT / "lib" / "edpal_gdi_map.v"
STUBS = CASES / "cell_stubs.v"
MODELS = [ROOT / "cells" / cell / f"{cell}.v" for cell in (gdi.SOURCE, gdi.RECEIVER)]
DESIGNS = {"ornot_one": 1, "ornot_two": 2}
GATES = "AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT"


def run(command, directory):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    print(f"run: {' '.join(str(part) for part in command)}")
    # Keep TMPDIR short because the abc pass of Yosys can hang on a long one.
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(
        command, cwd=directory, env=environment, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, f"{command[0]} failed\n{result.stdout}\n{result.stderr}"
    return result.stdout


def yosys(script, directory):
    run(["yosys", "-q", "-p", script], directory)


def cell_counts(stat_path):
    return json.loads(stat_path.read_text())["design"]["num_cells_by_type"]


def netlist_cells(netlist_path):
    counts = {}
    for module in json.loads(netlist_path.read_text())["modules"].values():
        for cell in module.get("cells", {}).values():
            counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts


def structural_json(case, directory):
    """Yosys JSON of one hand-written structural case"""
    netlist = directory / f"{case}.json"
    yosys(
        f"read_verilog {STUBS}; read_verilog {CASES / f'{case}.v'}; "
        f"hierarchy -top {case}; write_json {netlist}",
        directory,
    )
    return netlist


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """Mapped JSON, mapped Verilog and cell counts of each behavioural design"""
    results = {}
    for top in DESIGNS:
        directory = tmp_path_factory.mktemp(top)

        # Run abc with ORNOT in its gate list, because synth up to fine and techmap leave
        # $_OR_ and $_NOT_, and only abc merges each pair into one $_ORNOT_.
        yosys(
            f"read_verilog {STUBS}; read_verilog {CASES / f'{top}.v'}; "
            f"synth -top {top} -run begin:fine; techmap; opt; "
            f"abc -g {GATES}; opt_clean; "
            f"tee -q -o before.json stat -json; "
            f"techmap -map {MAP}; opt_clean; "
            f"tee -q -o after.json stat -json; "
            f"write_json mapped.json; write_verilog -noattr mapped.v",
            directory,
        )
        results[top] = {
            "before": cell_counts(directory / "before.json"),
            "after": cell_counts(directory / "after.json"),
            "json": directory / "mapped.json",
            "verilog": directory / "mapped.v",
        }
    return results


# mapped designs

@pytest.mark.parametrize("top", DESIGNS)
def test_ornot_appears_before_map(mapped, top):
    print(f"{top}: before map {mapped[top]['before']}")
    assert mapped[top]["before"].get("$_ORNOT_") == DESIGNS[top]


@pytest.mark.parametrize("top", DESIGNS)
def test_map_places_one_pair_per_ornot(mapped, top):
    terms = DESIGNS[top]
    print(f"{top}: after map {mapped[top]['after']}")
    assert mapped[top]["after"] == {gdi.SOURCE: terms, gdi.RECEIVER: terms}
    assert netlist_cells(mapped[top]["json"]) == {gdi.SOURCE: terms, gdi.RECEIVER: terms}


@pytest.mark.parametrize("top", DESIGNS)
def test_mapped_netlist_passes(mapped, top):
    count, problems = gdi.inspect(mapped[top]["json"])
    assert problems == []
    assert count == DESIGNS[top]
    assert gdi.check(mapped[top]["json"]) == []


def test_mapped_logic_simulates(mapped, tmp_path):
    for model in MODELS:
        assert model.is_file(), f"{model.relative_to(ROOT)} is missing, run make verilog"
    bench = CASES / "ornot_one_tb.v"
    simulation = tmp_path / "ornot_one_tb.vvp"

    # compile the testbench first so its timescale covers the mapped netlist
    run(["iverilog", "-o", simulation, bench, mapped["ornot_one"]["verilog"], *MODELS], tmp_path)
    output = run(["vvp", "-n", simulation], tmp_path)
    print(output)

    assert "MISMATCH" not in output
    assert "DONE 4 steps, 0 errors" in output


# netlists that break the rule

@pytest.mark.parametrize(
    "case, message",
    [
        ("inv_reader", "also reaches edpal_inv_1 reader.A (input)"),
        ("inv_reader", "has no edpal_rinv_1 A"),
        ("inv_beside_receiver", "also reaches edpal_inv_1 reader.A (input)"),
        ("output_port", "is module output weak"),
        ("tied", "tied to constant 0"),
        ("two_receivers", "reaches 2 edpal_rinv_1 (receiver.A, second.A)"),
        ("second_driver", "also reaches edpal_inv_1 driver.Y (output)"),
    ],
)
def test_wrong_receiver_refused(tmp_path, case, message):
    problems = gdi.check(structural_json(case, tmp_path))
    print("\n".join(problems))
    assert problems
    assert all(problem.startswith(f"{case}/source: ") for problem in problems)
    assert any(message in problem for problem in problems)


# unreadable netlists

@pytest.mark.parametrize(
    "case, message",
    [
        ("absent.json", "no such file"),
        ("garbled.json", "not a JSON netlist"),
        ("no_modules.json", "no modules"),
        ("no_y.json", "no_y/source: edpal_gdif1_1 has no Y connection"),
    ],
)
def test_unreadable_netlist_fails(case, message):
    with pytest.raises(gdi.GdiError, match=message):
        gdi.check(CASES / case)
    assert gdi.main([str(CASES / case)]) == 1


# command line

def test_command_line_exit_codes(mapped, tmp_path, capsys):
    assert gdi.main([str(mapped["ornot_two"]["json"])]) == 0
    assert "2 edpal_gdif1_1 checked, ok" in capsys.readouterr().out

    netlist = structural_json("inv_reader", tmp_path)
    capsys.readouterr()
    assert gdi.main([str(netlist)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[-1].endswith("1 edpal_gdif1_1 checked, 2 problem(s)")


def test_module_runs_as_command(mapped):
    for netlist, code in [(mapped["ornot_one"]["json"], 0), (CASES / "garbled.json", 1)]:
        result = subprocess.run(
            [sys.executable, "-m", "edpal.check.gdi", str(netlist)],
            cwd=ROOT, capture_output=True, text=True, timeout=60,
        )
        print(result.stdout)
        assert result.returncode == code
        assert result.stdout.startswith("gdi: ")
