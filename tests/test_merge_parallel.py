import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "xschem"))

import merge_parallel  # noqa: E402
from merge_parallel import NetlistError  # noqa: E402

UNITS = [
    ".subckt cell a b vss\n",
    "XM1 a a vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1\n",
    "XM2 b a vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1\n",
    "XM3 b a vss vss sg13_lv_nmos w=2u l=4u ng=1 m=2\n",
    "XR1 a b vss rppd w=0.5e-6 l=65e-6 m=1 b=0\n",
    "XM4 b a vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1\n",
    "XM5 b a vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1\n",
    "XM6 b a vss vss sg13_lv_pmos w=2u l=4u ng=1 m=1\n",
    ".ends\n",
]


def test_parallel_units_become_one_instance_with_their_count():
    merged = merge_parallel.merge(UNITS)
    devices = [line.split() for line in merged if line.startswith("XM")]
    assert [device[0] for device in devices] == ["XM1", "XM2", "XM5", "XM6"]
    assert devices[1][-1] == "m=4"
    assert devices[0][-1] == "m=1"
    assert "l=4u" in devices[1] and "w=2u" in devices[1]


def test_other_lines_keep_their_place():
    merged = merge_parallel.merge(UNITS)
    assert merged[0] == UNITS[0] and merged[-1] == UNITS[-1]
    assert "XR1 a b vss rppd w=0.5e-6 l=65e-6 m=1 b=0\n" in merged


def test_a_different_net_or_size_is_not_merged():
    lines = ["XM1 a g s vss sg13_lv_nmos w=2u l=4u ng=1 m=1\n", "XM2 s g a vss sg13_lv_nmos w=2u l=4u ng=1 m=1\n",
             "XM3 a g s vss sg13_lv_nmos w=2u l=4u ng=2 m=1\n"]
    assert len(merge_parallel.merge(lines)) == 3


@pytest.mark.parametrize("line", ["XM1 a b vss sg13_lv_nmos w=2u l=4u\n", "XM1 a b c vss sg13_lv_nmos w=2u l=4u m=x\n",
                                  "XM1 a b c vss sg13_lv_nmos w=2u l=4u m=0\n", "XM1 a b c vss sg13_lv_nmos w=2u l\n"])
def test_garbled_instances_fail(line):
    with pytest.raises(NetlistError):
        merge_parallel.merge([line])


def test_missing_netlist_fails(tmp_path):
    assert merge_parallel.main([str(tmp_path / "none.spice")]) == 1
