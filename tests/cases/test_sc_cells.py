"""The clock generator's standard cells: generated file complete, missing cell refused."""
import os

import pytest

from clearhold import sc_cells

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CLKGEN = os.path.join(ROOT, "blocks", "clkgen.spice")
GENERATED = os.path.join(ROOT, "blocks", "sc_hd_cells.spice")


def _used():
    with open(CLKGEN) as f:
        return sc_cells.cells_used(f.read())


def test_clkgen_uses_kit_cells():
    names = _used()
    assert names, "clkgen.spice instantiates no sky130_fd_sc_hd cell"
    assert all(n.startswith(sc_cells.PREFIX) for n in names)


def test_generated_file_holds_every_cell():
    with open(GENERATED) as f:
        text = f.read()
    assert text.startswith("* GENERATED FILE"), "first line must say the file is generated"
    defined = sc_cells.subckt_blocks(text)
    missing = [n for n in _used() if n not in defined]
    assert not missing, f"cells instantiated by clkgen but absent: {missing}"


def test_generated_file_is_verbatim_from_kit():
    _, kit = sc_cells.read_kit()
    kit_blocks = sc_cells.subckt_blocks(kit)
    with open(GENERATED) as f:
        gen_blocks = sc_cells.subckt_blocks(f.read())
    for name, block in gen_blocks.items():
        assert block == kit_blocks[name], f"{name} differs from the kit's netlist"


def test_generated_file_is_up_to_date():
    with open(GENERATED) as f:
        assert f.read() == sc_cells.generate(), "run make cells"


def test_missing_cell_is_refused():
    _, kit = sc_cells.read_kit()
    with pytest.raises(sc_cells.CellError, match="sky130_fd_sc_hd__no_such_cell_1"):
        sc_cells.extract(kit, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__no_such_cell_1"])


def test_missing_cell_in_clkgen_is_refused(tmp_path):
    netlist = tmp_path / "clkgen.spice"
    netlist.write_text(".subckt clkgen a y vdd vss\n"
                       "X1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_99\n.ends\n")
    with pytest.raises(sc_cells.CellError, match="inv_99"):
        sc_cells.generate(clkgen_path=str(netlist))


def test_missing_kit_netlist_is_refused(tmp_path):
    with pytest.raises(sc_cells.CellError, match="not found"):
        sc_cells.read_kit(str(tmp_path / "absent.spice"))


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sc_cells.CellError, match="PDK_ROOT"):
        sc_cells.kit_netlist_path()
