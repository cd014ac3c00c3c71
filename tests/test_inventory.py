# ------------------------------------------------------------------------------
# tests/test_inventory.py    transistor and fin counts
# ------------------------------------------------------------------------------
import pytest

from bbpll import inventory

CELLS = """
.subckt inv vdd vss a y
N1 y a vss vss nmos_rvt nfin=2 l=21n
N2 y a vdd vdd pmos_rvt nfin=3 l=21n
.ends inv
.subckt pair vdd vss a y
x1 vdd vss a m inv
x2 vdd vss m y
+ inv
N3 y vss vss vss nmos_rvt nfin={7} l=21n
c1 y 0 1f
.ends pair
"""


def test_counts_flatten_instances_and_split_fins_by_type():
    rows = inventory.table(inventory.subcircuits([CELLS]), ["inv", "pair"])
    assert rows[0][1:] == (2, 5, 2, 3)
    assert rows[1][1:] == (5, 17, 11, 6)


def test_missing_subcircuit_fails():
    with pytest.raises(inventory.InventoryError, match="no subcircuit"):
        inventory.table(inventory.subcircuits([CELLS.replace("m y\n+ inv", "m y\n+ nand")]), ["pair"])


def test_device_without_fins_fails():
    with pytest.raises(inventory.InventoryError, match="no nfin"):
        inventory.table(inventory.subcircuits([CELLS.replace("nfin=3 ", "")]), ["inv"])


def test_multiplier_on_an_instance_fails():
    with pytest.raises(inventory.InventoryError, match="m="):
        inventory.table(inventory.subcircuits([CELLS.replace("x1 vdd vss a m inv", "x1 vdd vss a m inv m=2")]),
                        ["pair"])


def test_twice_defined_subcircuit_fails():
    with pytest.raises(inventory.InventoryError, match="twice"):
        inventory.subcircuits([CELLS, CELLS])
