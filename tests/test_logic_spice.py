import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_spice  # noqa: E402
from logic_spice import NetlistError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic_spice"


def inputs(**changes):
    texts = {name: (CASES / file).read_text() for name, file in
             (("verilog", "tiny.v"), ("def", "tiny.def"), ("lef", "cells.lef"), ("spice", "cells.spice"))}
    for name, change in changes.items():
        texts[name] = change(texts[name])
    return texts


def build(**changes):
    texts = inputs(**changes)
    return logic_spice.build(texts["verilog"], texts["def"], texts["lef"], texts["spice"])


def instances(body):
    return {line.split()[0]: line.split()[1:] for line in body if line.startswith("x")}


def test_every_instance_with_the_physical_cells():
    body, _ = build()
    found = instances(body)
    assert len(found) == 9
    cells = sorted(words[-1] for words in found.values())
    assert cells.count("sg13g2_decap_4") == 2
    assert cells.count("sg13g2_fill_1") == 1 and cells.count("sg13g2_fill_2") == 1
    assert found["xFILLER_0_0"] == ["vlogic", "gnd", "sg13g2_decap_4"]


def test_pins_in_the_cell_netlist_order():
    body, _ = build()
    found = instances(body)
    # the kit's order is X A VDD VSS for a buffer and Y A VDD VSS for an inverter
    assert found["xinput1"] == ["n1", "a", "vlogic", "gnd", "sg13g2_buf_1"]
    assert found["xinput2"] == ["bus_3", "rst_n", "vlogic", "gnd", "sg13g2_buf_1"]
    assert found["x_5_"] == ["y_1", "bus_3", "vlogic", "gnd", "sg13g2_inv_1"]
    assert found["xy_0___DFF_"] == ["y_0", "n1", "vlogic", "gnd", "sg13g2_inv_1"]


def test_swapped_pin_order_follows_the_netlist():
    body, _ = build(spice=lambda text: text.replace(".subckt sg13g2_inv_1 Y A VDD VSS", ".subckt sg13g2_inv_1 A Y VDD VSS"))
    assert instances(body)["x_5_"] == ["bus_3", "y_1", "vlogic", "gnd", "sg13g2_inv_1"]


def test_ports_and_supplies():
    body, _ = build()
    assert body[0] == ".subckt osc_trim_routed a rst_n y_1 y_0 vlogic gnd"
    assert body[-1] == ".ends osc_trim_routed"


def test_open_output_gets_a_named_net():
    body, _ = build()
    assert instances(body)["xclkload0"][0] == "dangling_clkload0_X"


def test_open_input_fails():
    with pytest.raises(NetlistError, match="input pin A"):
        build(verilog=lambda text: text.replace("sg13g2_buf_1 clkload0 (.A(n1));", "sg13g2_buf_1 clkload0 (.X(n1));"))


def test_wire_load_from_the_routed_length():
    body, _ = build()
    wires = {line.split()[1]: line.split()[3] for line in body if line.startswith("cw_")}
    # n1 runs 2 um and 3 um; the patch is not wire
    assert wires["n1"] == f"{5 * logic_spice.WIRE_FF_PER_UM:.3f}f"
    assert "bus_3" not in wires


def test_ports_reach_gates_only():
    _, report = build()
    assert report == ["a: sg13g2_buf_1.A (input1)", "rst_n: sg13g2_buf_1.A (input2)"]


def test_antenna_diode_on_a_port_fails():
    def verilog(text):
        return text.replace("endmodule", " sg13g2_antennanp ant0 (.A(rst_n));\nendmodule")

    def def_text(text):
        return text.replace("COMPONENTS 9 ;", "COMPONENTS 10 ;\n    - ant0 sg13g2_antennanp + PLACED ( 0 7560 ) N ;")

    with pytest.raises(NetlistError, match="rst_n reaches a junction of sg13g2_antennanp"):
        build(verilog=verilog, **{"def": def_text})


def test_port_on_a_drain_fails():
    # a port wired to an inverter's output reaches its drains
    with pytest.raises(NetlistError, match="port a reaches a junction"):
        build(verilog=lambda text: text.replace(".Y(y[0])", ".Y(a)").replace(".Y(y[1])", ".Y(y[0])"))


def test_garbled_verilog_line_fails():
    with pytest.raises(NetlistError, match="unreadable"):
        build(verilog=lambda text: text.replace("sg13g2_inv_1 _5_ (.A(\\bus[3] ),", "sg13g2_inv_1 _5_ (A(\\bus[3] ),"))


def test_garbled_def_component_fails():
    with pytest.raises(NetlistError, match="COMPONENTS says 9"):
        build(**{"def": lambda text: text.replace("    - FILLER_0_8 sg13g2_fill_1 + SOURCE DIST + PLACED ( 3840 0 ) N ;\n", "")})


def test_instance_missing_from_the_def_fails():
    def def_text(text):
        return text.replace("COMPONENTS 9 ;", "COMPONENTS 8 ;").replace("    - _5_ sg13g2_inv_1 + PLACED ( 2880 3780 ) FS ;\n", "")

    with pytest.raises(NetlistError, match="missing from the DEF: _5_"):
        build(**{"def": def_text})


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="not in the kit's cell netlist"):
        build(spice=lambda text: text.replace(".subckt sg13g2_fill_2 VDD VSS\n.ends\n", ""))


def test_missing_file_fails(tmp_path, capsys):
    code = logic_spice.main([str(tmp_path / "absent.v"), str(CASES / "tiny.def"), str(tmp_path / "out.sp"),
                             "--lef", str(CASES / "cells.lef"), "--spice", str(CASES / "cells.spice")])
    assert code == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.sp").exists()


def test_written_file_says_it_is_generated(tmp_path):
    out = tmp_path / "routed.sp"
    code = logic_spice.main([str(CASES / "tiny.v"), str(CASES / "tiny.def"), str(out),
                             "--lef", str(CASES / "cells.lef"), "--spice", str(CASES / "cells.spice")])
    assert code == 0
    assert out.read_text().splitlines()[0].startswith("* Generated by scripts/logic_spice.py")
