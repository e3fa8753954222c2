import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import pair_capacitance  # noqa: E402

NETLIST = """* two halves
.subckt prop_amp vop von enb vdd
Cw0 vop enb 1.0e-15
Cw1 von enb 3.0e-15
Cw2 vop vdd 10e-15
Cw3 vdd von 10e-15
Cw4 vop enb 0.5e-15
Cw5 xbn_xap_dref vdd 2e-15
Cw6 xbn_xan_dref vdd 2e-15
X0 vop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def found(text):
    return {(a, b): (totals, shared, largest, where)
            for a, b, totals, shared, largest, where in pair_capacitance.rows(*pair_capacitance.read_capacitors(text.splitlines()))}


def test_couplings_add_up_in_femtofarad():
    pairs = found(NETLIST)
    totals, shared, largest, where = pairs["vop", "von"]
    enb = pair_capacitance.SHARED.index("enb")
    assert totals == pytest.approx((11.5, 13.0))
    assert shared[enb] == pytest.approx((1.5, 3.0))
    assert largest == pytest.approx(1.5)
    assert where in ("total", "enb")
    assert pairs["xbn_xap_dref", "xbn_xan_dref"][2] == pytest.approx(0.0)


def test_largest_difference_names_its_net():
    text = NETLIST.replace("Cw2 vop vdd 10e-15", "Cw2 vop vdd 14e-15")
    assert found(text)["vop", "von"][2:] == (pytest.approx(4.0), "vdd")


def test_largest_difference_is_the_same_in_either_order():
    swapped = NETLIST.replace("Cw0 vop enb 1.0e-15", "Cw0 von enb 1.0e-15").replace("Cw1 von enb 3.0e-15", "Cw1 vop enb 3.0e-15")
    swapped = swapped.replace("Cw4 vop enb", "Cw4 von enb")
    assert found(swapped)["vop", "von"][2] == pytest.approx(found(NETLIST)["vop", "von"][2])
    assert found(swapped)["vop", "von"][0] == pytest.approx((13.0, 11.5))


def test_table_names_every_pair_once():
    text = pair_capacitance.table(pair_capacitance.rows(*pair_capacitance.read_capacitors(NETLIST.splitlines())))
    assert text.count("* - vop / von") == 1
    assert text.count("* - xbn.xap.dref / xbn.xan.dref") == 1
    assert "- 11.5 / 13.0" in text


@pytest.mark.parametrize("line", ["Cw9 vop enb", "Cw9 vop enb 1e-15 extra", "Cw9 vop enb one", "Cw9 vop enb -1e-15"])
def test_a_garbled_capacitor_fails(line):
    with pytest.raises(pair_capacitance.TableError):
        pair_capacitance.read_capacitors((NETLIST + line + "\n").splitlines())


def test_a_twin_without_capacitance_fails():
    with pytest.raises(pair_capacitance.TableError):
        found(NETLIST.replace("Cw6 xbn_xan_dref vdd 2e-15\n", ""))


def test_a_netlist_without_capacitors_or_file_fails(tmp_path):
    with pytest.raises(pair_capacitance.TableError):
        pair_capacitance.read_capacitors(["X0 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1"])
    with pytest.raises(pair_capacitance.TableError):
        pair_capacitance.main(["pair_capacitance.py", str(tmp_path / "absent.spice")])
