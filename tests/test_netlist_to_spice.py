import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"
CASES = ROOT / "tests" / "cases" / "netlist_to_spice"
CELLS = CASES / "cells.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = KIT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def convert(netlist, output, cells=CELLS):
    # run from the case folder so that the first line names the netlist alone
    command = [sys.executable, str(SCRIPT), str(netlist), "-o", str(output), "--cells", str(cells)]
    return subprocess.run(command, cwd=CASES, capture_output=True, text=True)


# known answers

def test_two_cells(tmp_path):
    output = tmp_path / "two_cells.spice"
    result = convert("two_cells.json", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "two_cells.spice").read_text()


def test_kit_port_order(tmp_path):
    output = tmp_path / "two_cells.spice"
    result = convert("two_cells.json", output, cells=KIT_CELLS)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "two_cells.spice").read_text()


def test_bus_bits(tmp_path):
    output = tmp_path / "bus.spice"
    result = convert("bus.json", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    # d is [1:0], q is [0:1] and mid is [5:4]
    assert lines[1] == ".subckt bus vdd vss d_1 d_0 q_0 q_1"
    assert "xu0 d_0 vss vss vdd vdd mid_4 sky130_fd_sc_hd__inv_1" in lines[2]
    assert "xu2 mid_4 mid_5 vss vss vdd vdd q_1 sky130_fd_sc_hd__nand2_1" in lines[4]
    assert lines[-3:] == ["cw_mid_4 mid_4 vss 2f", "cw_mid_5 mid_5 vss 2f", ".ends bus"]


def test_synthesised_counter(tmp_path):
    environment = dict(
        os.environ,
        COUNTER_RTL=str(ROOT / "rtl" / "ready_counter.sv"),
        COUNTER_NETLIST=str(tmp_path / "ready_counter.v"),
        PDK_ROOT=str(KIT),
        # abc hangs under a long TMPDIR when TERM is unset
        TMPDIR="/tmp",
    )
    synthesis = subprocess.run(
        ["yosys", "-q", "-c", str(ROOT / "scripts" / "synth_counter.tcl")],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300,
    )
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    output = tmp_path / "ready_counter.spice"
    result = convert(tmp_path / "ready_counter.json", output, cells=KIT_CELLS)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt ready_counter vdd vss ck en fast ready slot"

    # five count flops and the ready flop on the ck rise, the refresh flag on its fall, all cleared by en
    rising = [line.split(" $ ")[0].split() for line in lines if "sky130_fd_sc_hd__dfrtp_1" in line]
    assert [(fields[1], fields[3]) for fields in rising] == [("ck", "en")] * 6
    assert sorted(fields[-2] for fields in rising) == [f"count_{bit}" for bit in range(5)] + ["ready"]
    falling = [line.split(" $ ")[0].split() for line in lines if "sky130_fd_sc_hd__dfrtn_1" in line]
    assert [(fields[1], fields[3], fields[-2]) for fields in falling] == [("ck", "en", "refresh_flag")]


# inputs that must be refused

@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled", "not a Yosys JSON netlist (JSONDecodeError"),
        ("no_top", "0 top modules, expected exactly one"),
        ("two_tops", "2 top modules, expected exactly one"),
        ("unknown_cell", "cell u1 (sky130_fd_sc_hd__nand2_7): not in the kit cell library"),
        ("missing_pin", "port B is missing from the connections"),
        ("open_pin", "port B has 0 bits connected, not 1"),
        ("constant", "port B is tied to constant 1"),
        ("power_pin", "power pin VPWR is connected in the netlist"),
        ("unknown_port", "the kit cell has no port C"),
        ("shorted_ports", "ports of one_cell share a net"),
        ("supply_name", "net name vss is taken"),
    ],
)
def test_refused(tmp_path, name, message):
    output = tmp_path / "out.spice"
    result = convert(f"{name}.json", output)
    assert result.returncode == 1
    assert result.stderr.startswith(f"error: {name}.json: ")
    assert message in result.stderr
    assert not output.exists()


def test_missing_netlist(tmp_path):
    result = convert("no_such_netlist.json", tmp_path / "out.spice")
    assert result.returncode == 1
    assert result.stderr == "error: no_such_netlist.json: no such file or directory\n"


def test_missing_cell_library(tmp_path):
    cells = tmp_path / "nokit.spice"
    result = convert("two_cells.json", tmp_path / "out.spice", cells=cells)
    assert result.returncode == 1
    assert result.stderr == f"error: {cells}: no such file or directory\n"


def test_unreadable_netlist(tmp_path):
    result = convert(tmp_path, tmp_path / "out.spice")
    assert result.returncode == 1
    assert result.stderr == f"error: {tmp_path}: is a directory\n"


def test_binary_netlist(tmp_path):
    netlist = tmp_path / "noise.json"
    netlist.write_bytes(bytes(range(256)))
    result = convert(netlist, tmp_path / "out.spice")
    assert result.returncode == 1
    assert result.stderr.startswith(f"error: {netlist}: not a Yosys JSON netlist")
