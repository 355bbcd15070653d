import fractions

import pytest

from conftest import needs_ngspice, one_line
from hoybq import netlist
from hoybq.simulation import merge, spice
from hoybq.simulation.merge import MergeError

FINGER = "sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def params(line):
    return {name: merge.value(text) for name, _, text in (token.partition("=") for token in line.split()[6:])}


def number(text):
    return fractions.Fraction(text)


# SPICE numbers
def test_values_take_the_spice_suffixes():
    assert merge.value("10u") == number("10e-6")
    assert merge.value("0.38p") == number("0.38e-12")
    assert merge.value("1.2e-15") == number("1.2e-15")
    assert merge.value("2MEG") == number("2e6")
    assert merge.value("2M") == number("2e-3")
    assert merge.value("3k") == 3000
    assert merge.value("48") == 48
    for garbled in ("abc", "5um", "1..2u", "", "u"):
        assert merge.value(garbled) is None


def test_sums_are_written_in_engineering_form():
    assert merge.written(number("240e-6")) == "240u"
    assert merge.written(number("45.6e-12")) == "45.6p"
    assert merge.written(number("0.76e-12")) == "760f"
    assert merge.written(number("1e-6")) == "1u"
    assert merge.written(number("268.84e-6")) == "268.84u"
    assert merge.written(0) == "0"


# what is parallel
def test_drain_and_source_either_way_round_are_merged():
    text = f"X1 fl INP tail VDD {FINGER}\nX2 tail INP fl VDD {FINGER}\n"
    lines = devices(merge.merge(text))
    assert len(lines) == 1
    assert lines[0].startswith("X1 fl INP tail VDD sg13_hv_pmos ")


def test_node_names_compare_without_case():
    text = f"X1 fl INP tail VDD {FINGER}\nX2 FL inp TAIL vdd {FINGER}\n"
    assert len(devices(merge.merge(text))) == 1


@pytest.mark.parametrize("other", [
    f"X2 fl INP tail VDD {FINGER.replace('l=1u', 'l=2u')}",
    f"X2 fl INP tail VDD {FINGER.replace('w=5u', 'w=4u')}",
    f"X2 fl INN tail VDD {FINGER}",
    f"X2 fl INP tail VSS {FINGER}",
    f"X2 fl INP tail VDD {FINGER.replace('pmos', 'nmos')}",
    f"X2 fl INP out VDD {FINGER}",
], ids=["length", "finger width", "gate", "bulk", "model", "source"])
@pytest.mark.parametrize("first", [True, False], ids=["unit first", "unit last"])
def test_devices_that_differ_are_not_merged(other, first):
    unit = f"X1 fl INP tail VDD {FINGER}"
    text = "\n".join([unit, unit.replace("X1", "X3"), other] if first else [other, unit, unit.replace("X1", "X3")])
    lines = devices(merge.merge(text + "\n"))
    assert len(lines) == 2
    assert other in lines


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_same_finger_width_at_other_finger_counts_is_merged(order):
    lines = ["X1 d g s b sg13_hv_nmos w=2u l=1u", "X2 d g s b sg13_hv_nmos w=6u l=1u ng=3"]
    text = "\n".join(lines[k] for k in order) + "\n"
    merged = devices(merge.merge(text))
    assert len(merged) == 1
    assert params(merged[0])["w"] == number("8e-6")
    assert params(merged[0])["ng"] == 4


def test_subcircuits_with_the_same_node_names_are_kept_apart():
    text = (".subckt one a b\n"
            "X1 a b a b sg13_hv_nmos w=1u l=1u\n"
            ".ends one\n"
            ".subckt two a b\n"
            "X1 a b a b sg13_hv_nmos w=1u l=1u\n"
            ".ends two\n"
            "X2 a b a b sg13_hv_nmos w=1u l=1u\n")
    assert merge.merge(text) == text


# sums
def test_sums_of_width_fingers_and_junctions():
    text = ("X1 d g s b sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0\n"
            "X2 d g s b sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=1u ng=2 pre_layout=0\n"
            "X3 d g s b sg13_hv_nmos ad=0.38p pd=2.38u as=0.17p ps=1.68u w=2u l=1u pre_layout=0\n")
    lines = devices(merge.merge(text))
    assert lines == ["X1 d g s b sg13_hv_nmos ad=1.44p pd=9.44u as=930f ps=6.44u w=8u l=1u ng=4 pre_layout=0"]
    values = params(lines[0])
    assert values["ad"] == number("1.44e-12")
    assert values["as"] == number("0.93e-12")
    assert values["pd"] == number("9.44e-6")
    assert values["ps"] == number("6.44e-6")


def test_junctions_of_a_swapped_device_stay_with_their_nodes():
    # X2 has its drain on s, so its ad counts towards the merged device's as
    text = ("X1 d g s b sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u\n"
            "X2 s g d b sg13_hv_nmos ad=0.17p pd=1.68u as=0.38p ps=2.38u w=2u l=1u\n")
    values = params(devices(merge.merge(text))[0])
    assert values["ad"] == number("1.06e-12")
    assert values["as"] == number("0.55e-12")
    assert values["pd"] == number("7.06e-6")
    assert values["ps"] == number("4.06e-6")


def test_the_four_finger_case(cases):
    lines = devices(merge.merge((cases / "merge_four_fingers.spice").read_text()))
    assert lines == ["X1 d g s b sg13_hv_nmos ad=2.12p pd=14.12u as=1.52p ps=9.52u w=8u l=1u ng=4 pre_layout=0"]


# refused
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_other_parameter_is_refused_with_both_names(order):
    lines = [f"X1 fl INP tail VDD {FINGER}", f"X2 fl INP tail VDD {FINGER.replace('pre_layout=0', 'pre_layout=1')}"]
    with pytest.raises(MergeError, match=r"X[12], X[12]: pre_layout differs"):
        merge.merge("\n".join(lines[k] for k in order) + "\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_parameter_on_some_devices_only_is_refused(order):
    lines = [f"X1 fl INP tail VDD {FINGER}", f"X2 fl INP tail VDD {FINGER.replace(' as=0.95p', '')}"]
    with pytest.raises(MergeError, match=r"X[12], X[12]: as is given on some"):
        merge.merge("\n".join(lines[k] for k in order) + "\n")


@pytest.mark.parametrize("line, problem", [
    ("X1 d g s b sg13_hv_nmos w=1u l=1u m=1", "m= is not used"),
    ("X1 d g s b sg13_hv_nmos w=abc l=1u", "w=abc is not a number"),
    ("X1 d g s b sg13_hv_nmos w=1u", "no l"),
    ("X1 d g s b sg13_hv_nmos l=1u", "no w"),
    ("X1 d g s b sg13_hv_nmos w=1u l=1u ng=2.5", "ng must be a whole number"),
    ("X1 d g s b sg13_hv_nmos w=1u l=1u ng=0", "ng must be a whole number"),
    ("X1 d g s b sg13_hv_nmos w=1u l=1u w=2u", "w given twice"),
    ("X1 d g s b sg13_hv_nmos w=1u l=1u $ spare", "cannot read parameter"),
    ("X1 d g s b sg13_hv_nmos w=0 l=1u", "w and l must be positive"),
    ("X1 d g s sg13_hv_nmos w=1u l=1u", "3 nodes"),
    ("X1 d g s b sg13_hv_nmos", "no w"),
])
def test_a_device_that_cannot_be_read_is_refused(line, problem):
    text = f"* one device\n{line}\nC1 d 0 1f\n"
    with pytest.raises(MergeError, match=f"line 2: X1: {problem}|line 2: {problem}|line 2: X1 has {problem}"):
        merge.merge(text)
    with pytest.raises(MergeError):
        merge.count_devices(text)


def test_unbalanced_subcircuits_are_refused():
    with pytest.raises(MergeError, match=".ends without"):
        merge.merge("X1 d g s b sg13_hv_nmos w=1u l=1u\n.ends one\n")
    with pytest.raises(MergeError, match="one has no .ends"):
        merge.merge(".subckt one d g s b\nX1 d g s b sg13_hv_nmos w=1u l=1u\n")


# continuation lines and what passes through
def test_continuation_lines_of_a_device_are_read():
    text = ("X1 fl INP tail VDD sg13_hv_pmos\n"
            "+ ad=0.95p pd=5.38u as=0.95p ps=5.38u\n"
            "+ w=5u l=1u pre_layout=0\n"
            f"X2 tail INP fl VDD {FINGER}\n")
    lines = merge.merge(text).splitlines()
    assert len(lines) == 1
    assert params(lines[0])["w"] == number("10e-6")
    assert params(lines[0])["ng"] == 2


def test_a_lone_device_on_continuation_lines_passes_unchanged():
    text = "X1 fl INP tail VDD sg13_hv_pmos\n+ w=5u l=1u\n+ ng=1\nC1 fl 0\n+ 1f\n"
    assert merge.merge(text) == text
    assert merge.count_devices(text) == 1


def test_a_garbled_continuation_line_is_refused():
    with pytest.raises(MergeError, match="line 1: X1: l=1x is not a number"):
        merge.merge("X1 fl INP tail VDD sg13_hv_pmos w=5u\n+ l=1x\n")


def test_a_device_continued_after_a_comment_is_refused():
    with pytest.raises(MergeError, match="line 3: continuation of a MOS device"):
        merge.merge("X1 fl INP tail VDD sg13_hv_pmos w=5u\n* l follows\n+ l=1u\n")


def test_everything_but_mos_devices_passes_unchanged():
    text = ("* hoybq_ota_x2, extracted by Magic\n"
            ".subckt hoybq_ota_x2 INP INN OUT IBIAS VDD VSS\n"
            f"X1 fl INP tail VDD {FINGER}\n"
            "Cw12 fl tail 1.2e-15\n"
            f"X2 tail INP fl VDD {FINGER}\n"
            "Xcs sb sa cap_cmim w=25.8u l=25.8u\n"
            "Xgate a b on onb vdd vss gate\n"
            "R1 a b 10k\n"
            "\n"
            ".ends hoybq_ota_x2\n")
    merged = merge.merge(text).splitlines()
    kept = [line for line in text.splitlines() if not line.startswith(("X1", "X2"))]
    assert merged[:2] + merged[3:] == kept
    assert merged[2] == ("X1 fl INP tail VDD sg13_hv_pmos ad=1.9p pd=10.76u as=1.9p ps=10.76u w=10u l=1u ng=2 "
                         "pre_layout=0")


def test_counts_only_mos_devices():
    text = f"X1 fl INP tail VDD {FINGER}\nXcs sb sa cap_cmim w=25.8u l=25.8u\nX2 sb sa 0 gate\nC1 a b 1f\n"
    assert merge.count_devices(text) == 1
    assert merge.count_devices(text + "X3 a b c d sg13_lv_nmos w=1u l=0.13u\n") == 2


def test_a_schematic_of_one_device_a_kind_comes_back_as_it_was():
    text = netlist.render("hoybq_ota_x6")
    drawn = sum(" sg13_hv_" in line for line in text.splitlines())
    assert drawn > 10
    assert merge.count_devices(text) == drawn
    assert merge.merge(text) == text


# command line
def test_command_line_writes_the_merged_netlist(cases, tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merge.main([str(cases / "merge_four_fingers.spice"), str(out)]) == 0
    assert capsys.readouterr().out == "devices_before = 4\ndevices_after = 1\n"
    assert merge.count_devices(out.read_text()) == 1


def test_command_line_fails_in_one_line(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    one_line(capsys.readouterr().err, r"^hoybq\.simulation\.merge: .*none\.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X1 d g s b sg13_hv_nmos w=abc l=1u\n")
    assert merge.main([str(garbled), str(tmp_path / "out.spice")]) == 1
    one_line(capsys.readouterr().err, r"^hoybq\.simulation\.merge: \S*garbled\.spice: line 1: X1: w=abc is not a number$")
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", ["R1 a b 1k\nC1 b 0 1p\n", "", "* comments only\n"],
                         ids=["resistors only", "empty", "comments only"])
def test_a_netlist_without_a_mos_device_is_refused(tmp_path, capsys, text):
    netlist = tmp_path / "plain.spice"
    netlist.write_text(text)
    assert merge.main([str(netlist), str(tmp_path / "out.spice")]) == 1
    one_line(capsys.readouterr().err, r"^hoybq\.simulation\.merge: \S*plain\.spice: no MOS device \(sg13_hv_nmos, "
                                      r"sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos\) to merge$")
    assert not (tmp_path / "out.spice").exists()


def test_one_mos_device_is_enough(tmp_path, capsys):
    netlist = tmp_path / "one.spice"
    netlist.write_text(f"R1 a b 1k\nX1 fl INP tail VDD {FINGER}\n")
    assert merge.main([str(netlist), str(tmp_path / "out.spice")]) == 0
    assert capsys.readouterr().out == "devices_before = 1\ndevices_after = 1\n"
    assert (tmp_path / "out.spice").read_text() == netlist.read_text()


def test_a_netlist_that_is_not_utf8_is_refused(tmp_path, capsys):
    netlist = tmp_path / "latin1.spice"
    netlist.write_bytes(f"X1 fl INP tail VDD {FINGER}\n* r\u00e9sistance\n".encode("latin-1"))
    assert merge.main([str(netlist), str(tmp_path / "out.spice")]) == 1
    one_line(capsys.readouterr().err, r"^hoybq\.simulation\.merge: \S*latin1\.spice: line 2: byte 0xe9 is not UTF-8 text$")
    assert not (tmp_path / "out.spice").exists()


# against the simulator
FOUR_FINGERS = """* four fingers
{header}
{netlist}
Vd d 0 dc 1.2 ac 1
Vg g 0 {gate}
X1 d g 0 0 four_fingers
.control
op
let drain = -i(vd)
print drain
ac lin 1 1meg 1meg
let capacitance = -imag(i(vd)) / (2 * pi * 1e6)
print capacitance
.endc
.end
"""


def four_fingers(folder, text, gate):
    header = spice.corner_header(spice.corner("tt"))
    return spice.figures(spice.run(FOUR_FINGERS.format(header=header, netlist=text, gate=gate), folder, "four"))


def test_merged_fingers_carry_the_same_current(cases, tmp_path):
    needs_ngspice()
    text = (cases / "merge_four_fingers.spice").read_text()
    unmerged = four_fingers(tmp_path / "unmerged", text, 1.0)
    merged = four_fingers(tmp_path / "merged", merge.merge(text), 1.0)
    assert unmerged["drain"] > 10e-6
    assert merged["drain"] == pytest.approx(unmerged["drain"], rel=1e-6, abs=0)


def test_merged_fingers_keep_each_junction_on_its_node(cases, tmp_path):
    # The gate is off, because the kit's model gives a merged device one gate contact resistance (rgo)
    # instead of one a finger, which adds to the drain's admittance while gm is there.
    needs_ngspice()
    text = (cases / "merge_four_fingers.spice").read_text()
    unmerged = four_fingers(tmp_path / "unmerged", text, 0)
    merged = four_fingers(tmp_path / "merged", merge.merge(text), 0)
    swapped = merge.merge(text).replace("ad=2.12p", "ad=1.82p").replace("as=1.52p", "as=1.82p")
    wrong = four_fingers(tmp_path / "swapped", swapped, 0)
    assert unmerged["capacitance"] > 1e-15
    assert merged["capacitance"] == pytest.approx(unmerged["capacitance"], rel=1e-6, abs=0)
    assert abs(wrong["capacitance"] / unmerged["capacitance"] - 1) > 0.01
