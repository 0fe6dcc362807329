import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

import extracted  # noqa: E402
from extracted import NetlistError  # noqa: E402

SCHEMATIC = [".subckt cell a b g vss\n", "XM1 a g b vss sg13_lv_nmos w=2u l=1u m=2\n", ".ends\n"]

MAGIC = [
    "* NGSPICE file created from cell_flat.ext - technology: ihp-sg13g2\n",
    "\n",
    ".subckt cell_flat hold vss g b a\n",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=2u l=1u\n",
    "X1 b g a vss sg13_lv_nmos ad=3p pd=6u as=5p ps=10u w=2u l=1u\n",
    "X2 vss vss vss vss sg13_lv_nmos ad=0.5n pd=7m as=1p ps=2u w=2u l=1u\n",
    "X3 a g.x b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=1u M=3\n",
    "X4 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u\n",
    "X5 XR1/R1 hold vss rppd l=38.5u w=0.5u\n",
    "C0 XR1/R1 vss 2.5f $ **FLOATING\n",
    "C1 a g 0.1f\n",
    ".ends\n",
]


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_parallel_fingers_merge_and_keep_their_junction_totals():
    merged = devices(extracted.prepare(MAGIC, SCHEMATIC, "cell"))
    first = merged["X0"]
    values = parameters(first)
    assert first[1:5] == ["a", "g", "b", "vss"] and values["m"] == "2"
    # X1 runs from b to a: its drain area belongs with X0's source area
    assert float(values["ad"]) == pytest.approx((1e-12 + 5e-12) / 2)
    assert float(values["as"]) == pytest.approx((2e-12 + 3e-12) / 2)
    assert float(values["pd"]) == pytest.approx((2e-6 + 10e-6) / 2)
    assert float(values["ps"]) == pytest.approx((4e-6 + 6e-6) / 2)
    assert values["pre_layout"] == "0"
    assert "X1" not in merged


def test_shorted_dummy_is_left_out_and_other_nets_or_sizes_stay_apart():
    merged = devices(extracted.prepare(MAGIC, SCHEMATIC, "cell"))
    assert "X2" not in merged
    assert merged["X3"][2] == "g_x" and parameters(merged["X3"])["m"] == "3"
    assert parameters(merged["X4"])["w"] == "4u" and parameters(merged["X4"])["m"] == "1"


def test_ports_follow_the_schematic_and_capacitors_stay():
    lines = extracted.prepare(MAGIC, SCHEMATIC, "cell")
    assert ".subckt cell a b g vss\n" in lines and lines[-1] == ".ends cell\n"
    assert "C0 XR1_R1 vss 2.5f\n" in lines and "C1 a g 0.1f\n" in lines
    assert "X5 XR1_R1 hold vss rppd l=38.5u w=0.5u\n" in lines


def test_a_schematic_port_missing_from_the_layout_fails():
    schematic = [".subckt cell a b g vss out\n", ".ends\n"]
    with pytest.raises(NetlistError, match="out"):
        extracted.prepare(MAGIC, schematic, "cell")


def test_two_nets_that_would_share_a_name_fail():
    lines = MAGIC[:-1] + ["C2 g_x vss 1f\n", ".ends\n"]
    with pytest.raises(NetlistError, match="g_x"):
        extracted.prepare(lines, SCHEMATIC, "cell")


@pytest.mark.parametrize("line", ["X9 a g b sg13_lv_nmos w=2u l=1u\n", "X9 a g b vss sg13_lv_nmos ad=1q w=2u l=1u\n",
                                  "X9 a g b vss sg13_lv_nmos w=2u l=1u M=1.5\n", "X9 a g b vss sg13_lv_nmos ad=1p\n",
                                  "L1 a b 1n\n"])
def test_garbled_lines_fail(line):
    with pytest.raises(NetlistError):
        extracted.prepare(MAGIC[:-1] + [line, ".ends\n"], SCHEMATIC, "cell")


def test_missing_input_fails(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text("".join(SCHEMATIC))
    assert extracted.main([str(tmp_path / "none.spice"), str(schematic), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_net_that_only_capacitors_touch_gets_a_leak_to_ground():
    lines = MAGIC[:-1] + ["C2 body vss 1f\n", "C3 body a 0.5f\n", "C4 hold body 0.2f\n", ".ends\n"]
    prepared = extracted.prepare(lines, SCHEMATIC, "cell")
    leaks = [line.split() for line in prepared if line.startswith("Rfloat")]
    assert leaks == [["Rfloat0", "body", "0", "1e+15"]]
    assert prepared.index("Rfloat0 body 0 1e+15\n") < prepared.index(".ends cell\n")
