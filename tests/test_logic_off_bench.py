import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_off_bench as bench  # noqa: E402
import spicerun  # noqa: E402
from waveform import MeasureError  # noqa: E402

SUPPLY = 1.2


def on_table(rail_uw=0.74, code=(1, 0, 0, 0), droop=0.0, closed_after=0.1e-6, cut_after=0.6e-6):
    """An on run: the rail meter integrating rail_uw from the release, the code at done held after it, the
    hold bit and the header gate rising closed_after and cut_after done."""
    closed_at, cut_at = bench.T_DONE + closed_after, bench.T_DONE + cut_after
    time = np.linspace(0, bench.T_STOP, 8001)
    energy = np.where(time > bench.T_RELEASE, (time - bench.T_RELEASE) * rail_uw * 1e-6, 0) / bench.RAIL_JOULES_PER_VOLT
    table = {"time": time, "v(rail_energy)": energy, "v(vlogic)": np.full_like(time, SUPPLY - 0.001),
             "v(xhold.q)": SUPPLY * np.clip((time - closed_at) / 10e-9 + 0.5, 0, 1),
             "v(xhold.gate)": SUPPLY * np.clip((time - cut_at) / 10e-9 + 0.5, 0, 1)}
    for bit, value in zip((3, 2, 1, 0), code):
        level = np.full_like(time, SUPPLY * value)
        if bit == 1:
            level = level + np.where(time > bench.HELD_FROM + 1e-6, droop, 0)
        table[f"v(osc_trim_{bit})"] = level
    return table


def gated_table(block_nw=0.3, header_nw=0.03, port_na=0.04):
    time = np.linspace(0, bench.GATED_STOP, 501)
    return {"time": time,
            "v(block_energy)": time * block_nw * 1e-9 / bench.BLOCK_JOULES_PER_VOLT,
            "v(header_energy)": time * header_nw * 1e-9 / bench.BLOCK_JOULES_PER_VOLT,
            "v(port_charge)": time * port_na * 1e-9 / bench.PORT_COULOMBS_PER_VOLT,
            "v(vlogic)": np.full_like(time, 0.004)}


def test_on_run_known_answer():
    figures = bench.on_figures(on_table(), SUPPLY)
    assert figures["logic_on_uw"] == pytest.approx(0.74, rel=1e-6)
    assert figures["held_code"] == 8
    assert figures["held_code_error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["header_delay_us"] == pytest.approx(0.5, rel=1e-3)


def test_on_run_catches_a_factor_of_two():
    assert bench.on_figures(on_table(rail_uw=1.48), SUPPLY)["logic_on_uw"] == pytest.approx(1.48, rel=1e-6)


def test_held_code_error_in_both_directions():
    # a low bit that rises and a high bit that falls both count
    assert bench.on_figures(on_table(code=(1, 0, 0, 0), droop=0.03), SUPPLY)["held_code_error_mv"] == pytest.approx(30)
    assert bench.on_figures(on_table(code=(0, 1, 1, 0), droop=-0.05), SUPPLY)["held_code_error_mv"] == pytest.approx(50)
    assert bench.on_figures(on_table(code=(0, 1, 1, 0)), SUPPLY)["held_code"] == 6


def test_header_cut_before_the_bit_is_negative():
    figures = bench.on_figures(on_table(closed_after=0.6e-6, cut_after=0.1e-6), SUPPLY)
    assert figures["header_delay_us"] == pytest.approx(-0.5, rel=1e-3)


def test_code_mid_rail_at_done_fails():
    table = on_table()
    table["v(osc_trim_2)"] = np.full_like(table["time"], SUPPLY / 2)
    with pytest.raises(MeasureError, match="mid-rail"):
        bench.on_figures(table, SUPPLY)


def test_no_header_cut_fails():
    table = on_table()
    table["v(xhold.gate)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="did not rise"):
        bench.on_figures(table, SUPPLY)


def test_gated_run_known_answer():
    figures = bench.gated_figures(gated_table())
    assert figures["logic_off_uw"] == pytest.approx(3e-4, rel=1e-6)
    assert figures["header_off_uw"] == pytest.approx(3e-5, rel=1e-6)
    assert figures["port_current_na"] == pytest.approx(0.04, rel=1e-6)


def test_gated_run_catches_a_factor_of_two():
    figures = bench.gated_figures(gated_table(block_nw=0.6, header_nw=0.06))
    assert figures["logic_off_uw"] == pytest.approx(6e-4, rel=1e-6)
    assert figures["header_off_uw"] == pytest.approx(6e-5, rel=1e-6)


def test_negative_draw_fails():
    with pytest.raises(MeasureError, match="negative"):
        bench.gated_figures(gated_table(block_nw=-0.3))


def test_missing_column_fails():
    table = gated_table()
    del table["v(header_energy)"]
    with pytest.raises(MeasureError, match="no v\\(header_energy\\)"):
        bench.gated_figures(table)


def test_short_run_fails():
    table = {name: values[:300] for name, values in gated_table().items()}
    with pytest.raises(MeasureError, match="before"):
        bench.gated_figures(table)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_gated_deck_starts_with_the_header_off(signoff):
    deck = bench.run_deck(bench.GATED, 20)
    assert ".nodeset v(xhold.qb)=0 v(xhold.q)=1.2 v(xhold.gate)=1.2" in deck
    assert ".nodeset" not in bench.run_deck(bench.ON, 20)
    assert f".include {signoff / 'header.spice'}" in deck


def test_stopped_run_moves_to_the_next_cap(signoff, monkeypatch):
    caps = []

    def execute(deck_text, name, folder, minutes=40):
        caps.append(name)
        if len(caps) == 1:
            return "doAnalyses: TRAN:  Timestep too small; time = 2.049e-05\n", 1
        write_table(Path(folder) / "logic_off.txt", gated_table())
        return "done\n", 0

    monkeypatch.setattr(spicerun, "execute", execute)
    assert bench.gated_draw_uw(signoff) == pytest.approx(3e-5, rel=1e-6)
    assert caps == [f"logic_off_gated_cap{cap:g}ns" for cap in bench.LADDER_NS[:2]]


def test_stopped_at_every_cap_fails(signoff, monkeypatch):
    monkeypatch.setattr(spicerun, "execute", lambda *args, **kwargs: ("Timestep too small; time = 1e-6\n", 1))
    with pytest.raises(MeasureError, match="every step cap"):
        bench.gated_draw_uw(signoff)


def test_run_with_no_table_fails(signoff, monkeypatch):
    monkeypatch.setattr(spicerun, "execute", lambda *args, **kwargs: ("done\n", 0))
    with pytest.raises(MeasureError, match="no table"):
        bench.gated_draw_uw(signoff)


def test_garbled_table_fails(signoff, monkeypatch):
    def execute(deck_text, name, folder, minutes=40):
        (Path(folder) / "logic_off.txt").write_text("time v(vlogic)\n0 0.1\n1e-6 nonsense\n2e-6 0.1\n")
        return "done\n", 0

    monkeypatch.setattr(spicerun, "execute", execute)
    with pytest.raises(MeasureError, match="unreadable"):
        bench.gated_draw_uw(signoff)
