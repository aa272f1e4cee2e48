import pytest

from zvs import headroom
from zvs.measure import MeasureError

NETLIST = """\
* core with two ota devices, one memory device and the two sampling switches
.subckt zvs_core VDD VSS PHI1 XP XN AP AN GP
X1 a_fm VG_A a_tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X2 VSS b_nc
+ b_nc VSS sky130_fd_pr__nfet_01v8 w=1 l=4
X3 XP GP smp VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.5
X4 XP PHI1 AP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X5 AN PHI1 XN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
C1 AP VSS 1f
.ends
.subckt other A B
X9 A B a_x VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def show(vds1, vdsat1, vds2=0.6, vdsat2=0.2, vgs=1.2, vth=0.45):
    return f"""\
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x.xzvs.x1.msky130_ m.x.xzvs.x2.msky130_ m.x.xzvs.x3.msky130_ m.x.xzvs.x4.msky130_ m.x.xzvs.x5.msky130_ m.xadc.msky130_fd_p
      model          x1:pshort     x2:nshort     x3:nshort     x4:nshort     x5:nshort      xadc:pshort
        vds   {vds1}   {vds2}   0.01   0.0   0.0   0.5
      vdsat   {vdsat1}   {vdsat2}   0.9   0.3   0.3   0.1
        vgs   0.7   0.6   0.8   {vgs}   {vgs + 0.05}   0.9
        vth   0.4   0.4   0.5   {vth}   {vth}   0.5
"""


def parsed(text):
    return headroom.parse_show(text, "m.x.xzvs.")


def test_devices_selected_by_their_nets():
    devices = headroom.subckt_devices(NETLIST, "zvs_core")
    assert [device[0] for device in headroom.ota_devices(devices)] == ["x1", "x2"]
    assert [device[0] for device in headroom.sampling_switches(devices)] == ["x4", "x5"]


def test_known_answer():
    devices = headroom.subckt_devices(NETLIST, "zvs_core")
    figures = headroom.headroom([("sample_high", parsed(show(0.35, 0.25))), ("hold_high", parsed(show(0.5, 0.1)))], devices)
    # x3 is the memory device and is left out although its margin is the worst
    assert figures["headroom_mv"] == pytest.approx(100.0)
    assert figures["ms_overdrive_v"] == pytest.approx(0.75)


def test_worst_in_either_order():
    devices = headroom.subckt_devices(NETLIST, "zvs_core")
    first = ("sample_low", parsed(show(0.35, 0.25, vgs=1.1)))
    second = ("sample_high", parsed(show(0.6, 0.2, vds2=0.3, vdsat2=0.27, vgs=1.3)))
    for order in ([first, second], [second, first]):
        figures = headroom.headroom(order, devices)
        assert figures["headroom_mv"] == pytest.approx(30.0)
        assert figures["ms_overdrive_v"] == pytest.approx(0.65)


def test_reversed_finger_counts_its_magnitude():
    devices = headroom.subckt_devices(NETLIST, "zvs_core")
    figures = headroom.headroom([("sample_high", parsed(show(-0.45, 0.25)))], devices)
    assert figures["headroom_mv"] == pytest.approx(200.0)


def test_hold_only_has_no_switch_overdrive():
    devices = headroom.subckt_devices(NETLIST, "zvs_core")
    with pytest.raises(MeasureError):
        headroom.headroom([("hold_high", parsed(show(0.5, 0.1)))], devices)


def test_device_missing_from_the_table_fails():
    devices = headroom.subckt_devices(NETLIST, "zvs_core")
    text = show(0.5, 0.1).replace("m.x.xzvs.x2.msky130_", "m.x.xzvs.x7.msky130_")
    with pytest.raises(MeasureError):
        headroom.headroom([("sample_high", parsed(text))], devices)


def test_garbled_show_output_fails():
    with pytest.raises(MeasureError):
        parsed(show(0.5, 0.1).replace("   0.01", ""))
    with pytest.raises(MeasureError):
        parsed(show(0.5, 0.1).replace("0.01", "n/a"))
    with pytest.raises(MeasureError):
        parsed(show(0.5, 0.1).replace("vdsat", "gm"))
    with pytest.raises(MeasureError):
        parsed("")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        headroom.subckt_devices(NETLIST, "nokit_core")


def test_from_files_known_answer_and_missing_file(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    sample = tmp_path / "sample.txt"
    sample.write_text(show(0.5, 0.1))
    figures = headroom.from_files(netlist, [("sample", sample)], "m.x.xzvs.")
    assert figures == headroom.headroom([("sample", parsed(show(0.5, 0.1)))], headroom.subckt_devices(NETLIST, "zvs_core"))
    with pytest.raises(MeasureError):
        headroom.from_files(netlist, [("sample", tmp_path / "hold.txt")], "m.x.xzvs.")
    with pytest.raises(MeasureError):
        headroom.from_files(tmp_path / "nokit.spice", [("sample", sample)], "m.x.xzvs.")
