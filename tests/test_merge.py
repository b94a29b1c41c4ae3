import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lenif import merge
from lenif.merge import NetlistError

CASES = Path(__file__).parent / "cases"
PAIR = CASES / "extracted_pair.spice"


def pair():
    return merge.read(PAIR)


def by_name(netlist):
    return {device.name: device for device in netlist.devices}


# known answers

def test_fingers_become_one_instance():
    merged = merge.merge(pair())
    devices = by_name(merged)
    assert sorted(devices) == ["X0", "X4", "X5", "X6", "X7"]
    assert devices["X0"].params["m"] == 4
    assert devices["X0"].params["mult"] == 4
    assert "m" not in devices["X6"].params


def test_junctions_summed_by_net_through_flipped_fingers():
    x0 = by_name(merge.merge(pair()))["X0"]
    assert x0.nodes == ["out", "inp", "tail", "vss"]
    assert x0.params["ad"] == pytest.approx(1.74 / 4)
    assert x0.params["pd"] == pytest.approx(13.74 / 4)
    assert x0.params["as"] == pytest.approx(1.22 / 4)
    assert x0.params["ps"] == pytest.approx(9.22 / 4)


def test_first_finger_flipped_gives_the_same_totals():
    netlist = pair()
    netlist.devices[0], netlist.devices[1] = netlist.devices[1], netlist.devices[0]
    x1 = by_name(merge.merge(netlist))["X1"]
    assert x1.nodes == ["tail", "inp", "out", "vss"]
    assert x1.params["ad"] == pytest.approx(1.22 / 4)
    assert x1.params["as"] == pytest.approx(1.74 / 4)
    assert merge.compare(pair(), merge.merge(netlist)) == []


def test_written_netlist_reads_back_equal(tmp_path):
    out = tmp_path / "pair.spice"
    merge.write(merge.merge(pair()), out, PAIR)
    assert merge.compare(pair(), merge.read(out)) == []
    assert merge.net_capacitance(merge.read(out))["tail"] == pytest.approx(3.65e-15)


# the comparison catches a wrong merge

def test_first_finger_areas_copied_is_caught():
    merged = merge.merge(pair())
    x0 = by_name(merged)["X0"]
    x0.params.update({"ad": 0.58, "pd": 4.58, "as": 0.29, "ps": 2.29})
    assert any("area" in problem for problem in merge.compare(pair(), merged))


def test_doubled_area_is_caught():
    merged = merge.merge(pair())
    by_name(merged)["X0"].params["as"] *= 2
    assert any("tail" in problem and "area" in problem for problem in merge.compare(pair(), merged))


def test_swapped_drain_and_source_areas_are_caught():
    merged = merge.merge(pair())
    x0 = by_name(merged)["X0"]
    x0.params["ad"], x0.params["as"] = x0.params["as"], x0.params["ad"]
    assert merge.compare(pair(), merged)


def test_m_without_mult_is_caught():
    merged = merge.merge(pair())
    del by_name(merged)["X0"].params["mult"]
    assert any("mult" in problem for problem in merge.compare(pair(), merged))


def test_lost_capacitor_is_caught():
    merged = merge.merge(pair())
    merged.capacitors = merged.capacitors[:-1]
    problems = merge.compare(pair(), merged)
    assert any("capacitance" in problem and "vss" in problem for problem in problems)


def test_halved_width_is_caught():
    merged = merge.merge(pair())
    by_name(merged)["X0"].params["m"] = 2
    by_name(merged)["X0"].params["mult"] = 2
    assert any("'w'" in problem for problem in merge.compare(pair(), merged))


# missing and garbled input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        merge.read(tmp_path / "none.spice")


@pytest.mark.parametrize("bad, good", [
    ("Cw1 out vss 2.25e-15", "Cw1 out vss 2.2x5e-15"),
    ("X5 out vdd vdd vdd", "X5 out vdd"),
    ("w=1 l=1", "l=1"),
    (".ends pair", ""),
    ("Cw3 tail vss 3.1e-15", "R1 tail vss 100"),
])
def test_garbled_netlist_fails(tmp_path, bad, good):
    text = PAIR.read_text()
    assert bad in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(bad, good, 1))
    with pytest.raises(NetlistError):
        merge.read(path)


def test_multiplied_input_is_refused():
    netlist = pair()
    netlist.devices[0].params["m"] = 2
    with pytest.raises(NetlistError):
        merge.merge(netlist)


def test_command_writes_nothing_on_a_garbled_netlist(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(PAIR.read_text().replace("l=0.5", "l=half", 1))
    out = tmp_path / "merged.spice"
    assert merge.main([str(path), str(out)]) == 1
    assert not out.exists()


def test_command_merges(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merge.main([str(PAIR), str(out)]) == 0
    assert "7 transistors as 4 instances" in capsys.readouterr().out
