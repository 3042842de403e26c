import json
import math
import os

import numpy as np
import pytest

import cases
from gielink import FigureError, rails

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GEOMETRY = {
    "vss": {"metal": "Metal5", "width_um": 100, "thickness_um": 0.49, "nodes_um": [0, 40, 95, 150, 205, 260, 400]},
    "vcc": {"metal": "TopMetal2", "width_um": 10, "thickness_um": 3.0, "nodes_um": [0, 40, 95, 150, 205, 400]},
    "output_um": 250,
    "places_um": {"x1": 40, "x2": 95, "x3": 150, "x4": 205, "xbias": 400, "xrshare": 10,
                  "xcb1": 40, "xcb2": 95, "xcb3": 150, "xcb4": 205, "xcc1": 40, "xcc2": 95, "xcc3": 150,
                  "xcc4": 205, "xrtb": 260, "xrtc": 10, "xcd1": 40, "xrd1": 40, "xcd2": 95, "xrd2": 95,
                  "xcd3": 150, "xrd3": 150, "xcd4": 205, "xrd4": 205, "xrep": 310, "xrref": 290, "xcref": 320,
                  "xrtrim": 300},
}


def long_bar(length, width, thickness):
    """Partial self-inductance of a long bar, the classic approximation for l >> w + t."""
    return 2e-7 * length * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)


@pytest.mark.parametrize("length, width, thickness", [(1000e-6, 1e-6, 1e-6), (500e-6, 4e-6, 0.5e-6)])
def test_long_bar_matches_the_classic_formula(length, width, thickness):
    assert rails.bar_inductance(length, width, thickness) == pytest.approx(long_bar(length, width, thickness),
                                                                        rel=2e-3)


def test_inductance_grows_faster_than_length_and_falls_with_width():
    short = rails.bar_inductance(50e-6, 20e-6, 0.5e-6)
    assert rails.bar_inductance(100e-6, 20e-6, 0.5e-6) > 2 * short
    assert rails.bar_inductance(50e-6, 40e-6, 0.5e-6) < short


def test_matrix_sums_to_the_whole_bar():
    rail = {"nodes_um": [0, 30, 80, 130, 260], "width_um": 50, "thickness_um": 0.49}
    matrix = rails.inductance_matrix(rail)
    whole = rails.bar_inductance(260e-6, 50e-6, 0.49e-6)
    assert np.sum(matrix) == pytest.approx(whole, rel=1e-5)
    assert np.allclose(matrix, matrix.T)
    assert np.all(np.diag(matrix) > 0)
    # neighbours couple more than pieces further apart
    assert matrix[1, 2] > matrix[1, 3] > 0


def test_nodes_out_of_order_fail():
    with pytest.raises(FigureError):
        rails.inductance_matrix({"nodes_um": [0, 50, 40], "width_um": 10, "thickness_um": 1})
    with pytest.raises(FigureError):
        rails.bar_inductance(0.0, 1e-6, 1e-6)


def read(path):
    with open(path, encoding="ascii") as stream:
        return stream.read()


def test_netlist_moves_every_rail_connection_to_its_node():
    text = rails.netlist(read(os.path.join(ROOT, "ip/gl_core.spice")), read(os.path.join(ROOT, "ip/gielink.spice")),
                         GEOMETRY)
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    devices = {fields[0]: fields[1:] for fields in lines if fields[0][0] == "x"}
    assert devices["x2"][4] == "vss_2"
    assert devices["xcd3"][0] == "vcc_3"
    # the nodes nearest the output (x = 250) are the vssr and vccr ports
    assert devices["xrtb"][1] == "vssr"
    assert devices["xcd4"][0] == "vccr"
    assert devices["xrtc"][1] == "vcc"
    assert devices["xbias"][:2] == ["vcc_5", "vss_6"]
    # the replica's two vss connections both move, its collector and base feed stay on their ports
    assert devices["xrep"] == ["vssr", "ref", "trim", "vcas", "vssr", "gl_cascode"]
    assert devices["xrtrim"][:3] == ["vb", "trim", "vssr"]
    assert devices["xrref"][:2] == ["vccr", "ref"]
    assert devices["xcref"][:2] == ["ref", "vcc_5"]
    assert ".subckt gl_core_rails b1 b2 b3 b4 bt c1 c2 c3 c4 ct vcc vss iref range pd ref trim vccr vssr scale=1" in text
    inductors = [fields for fields in lines if fields[0].startswith("l")]
    assert len([f for f in inductors if f[0].startswith("lvss")]) == 6
    assert len([f for f in inductors if f[0].startswith("lvcc")]) == 5
    couplings = [fields for fields in lines if fields[0].startswith("k")]
    assert len(couplings) == 6 * 5 // 2 + 5 * 4 // 2
    assert all(0 < float(fields[3]) < 1 for fields in couplings)
    assert "gielink_rails" in text and "gl_core_rails scale={scale}" in text


def pinned():
    geometry = json.loads(json.dumps(GEOMETRY))
    geometry["vss"]["pins_um"] = [0, 400]
    geometry["vcc"]["pins_um"] = [0, 205, 400]
    return geometry


def test_every_drawn_pin_joins_the_port():
    text = rails.netlist(read(os.path.join(ROOT, "ip/gl_core.spice")), read(os.path.join(ROOT, "ip/gielink.spice")),
                         pinned())
    assert ".subckt gl_core_rails" in text and ".subckt gl_core_pins" in text
    pins = text[text.index(".subckt gl_core_pins"):]
    lines = [line.split() for line in pins.splitlines() if line and not line.startswith("*")]
    assert lines[0][-1] == "scale=1" and "vccr" not in lines[0]
    devices = {fields[0]: fields[1:] for fields in lines if fields[0][0] == "x"}
    # the pins' nodes, not the old output ports
    assert devices["xcd4"][0] == "vcc_pin4"
    assert devices["xrtc"][1] == "vcc_pin0"
    assert devices["xbias"][:2] == ["vcc_pin5", "vss_pin6"]
    ties = {fields[0]: fields[1:] for fields in lines if fields[0].startswith("r") and "_pin" in fields[0]}
    assert ties == {"rvss_pin0": ["vss_pin0", "vss", "1m"], "rvss_pin6": ["vss_pin6", "vss", "1m"],
                    "rvcc_pin0": ["vcc_pin0", "vcc", "1m"], "rvcc_pin4": ["vcc_pin4", "vcc", "1m"],
                    "rvcc_pin5": ["vcc_pin5", "vcc", "1m"]}
    assert len([f for f in lines if f[0].startswith("lvcc")]) == 5
    assert "gl_core_pins scale={scale}" in pins and ".subckt gielink_pins in out vcc vss iref range pd ref trim scale=1" in pins


def test_pins_model_needs_pins_on_both_rails():
    geometry = pinned()
    del geometry["vcc"]["pins_um"]
    text = rails.netlist(read(os.path.join(ROOT, "ip/gl_core.spice")), read(os.path.join(ROOT, "ip/gielink.spice")),
                         geometry)
    assert "gl_core_pins" not in text
    with pytest.raises(FigureError, match="pins_um"):
        rails.core_netlist(read(os.path.join(ROOT, "ip/gl_core.spice")), geometry, pins=True)


def test_wire_load_on_every_tap_at_its_nearest_vss_node():
    text = rails.netlist(read(os.path.join(ROOT, "ip/gl_core.spice")), read(os.path.join(ROOT, "ip/gielink.spice")),
                         GEOMETRY)
    core = text[:text.index(".ends gl_core_rails")]
    loads = {fields[0]: fields[1:] for fields in (line.split() for line in core.splitlines())
             if fields and fields[0].startswith("cwire")}
    assert sorted(loads) == [f"cwire{line}{k}" for line in "bc" for k in range(1, 5)]
    assert loads["cwireb2"] == ["b2", "vss_2", "54.3f"]
    assert loads["cwirec4"] == ["c4", "vss_4", "43.8f"]
    # a tap that lost its line capacitor has no place for its wire load
    broken = read(os.path.join(ROOT, "ip/gl_core.spice")).replace("xcb3 b3 vss", "xcb3 n3 vss")
    with pytest.raises(FigureError, match="7 line capacitors"):
        rails.netlist(broken, read(os.path.join(ROOT, "ip/gielink.spice")), GEOMETRY)


def test_unplaced_or_extra_instance_fails():
    core = read(os.path.join(ROOT, "ip/gl_core.spice"))
    top = read(os.path.join(ROOT, "ip/gielink.spice"))
    missing = json.loads(json.dumps(GEOMETRY))
    del missing["places_um"]["xcd2"]
    with pytest.raises(FigureError, match="xcd2"):
        rails.netlist(core, top, missing)
    extra = json.loads(json.dumps(GEOMETRY))
    extra["places_um"]["xcd9"] = 10
    with pytest.raises(FigureError, match="xcd9"):
        rails.netlist(core, top, extra)


def test_missing_or_garbled_geometry_fails(tmp_path):
    with pytest.raises(FigureError, match="not found"):
        rails.read_geometry(str(tmp_path / "none.json"))
    path = tmp_path / "bad.json"
    path.write_text('{"vss": {"metal": "Metal5"}')
    with pytest.raises(FigureError):
        rails.read_geometry(str(path))
    path.write_text(json.dumps({"vss": GEOMETRY["vss"], "places_um": {}, "output_um": 1}))
    with pytest.raises(FigureError, match="vcc"):
        rails.read_geometry(str(path))


def kick_record(ring_amplitude, frequency=8e9, decay=None, step=1e-12):
    time = np.arange(0.0, rails.STOP + step / 2, step)
    drive = np.interp(time, [0, rails.KICK_AT, rails.KICK_AT + 5e-12, rails.KICK_AT + 25e-12,
                             rails.KICK_AT + 30e-12, 1], [0, 0, 0.05, 0.05, 0, 0])
    output = np.full(len(time), 0.22)
    after = time >= rails.KICK_AT
    late = time[after] - rails.KICK_AT
    envelope = np.exp(-late / 20e-12) if decay is None else np.exp(-late / decay)
    output[after] += -0.1 * envelope + ring_amplitude * np.sin(2 * np.pi * frequency * late)
    return time, output, drive


def test_known_ringing_in_percent_of_peak():
    time, output, drive = kick_record(0.002)
    ring, peak = rails.ringing(time, output, drive)
    assert peak == pytest.approx(0.1, rel=0.03)
    assert ring == pytest.approx(100 * 0.002 / peak, rel=1e-3)


def test_decaying_tail_is_read_at_three_nanoseconds():
    time, output, drive = kick_record(0.0, decay=1e-9)
    ring, _ = rails.ringing(time, output, drive)
    assert ring == pytest.approx(100 * math.exp(-3), rel=2e-3)


def test_kick_at_the_wrong_time_fails():
    time, output, drive = kick_record(0.001)
    with pytest.raises(FigureError, match="kick"):
        rails.ringing(time, output, np.roll(drive, 500))


def test_whole_post_script(tmp_path, capsys):
    cases.write_pad(str(tmp_path))
    for name in ("sparams_drive1.txt", "sparams_drive2.txt"):
        path = tmp_path / name
        path.write_text(path.read_text().replace("v(p2,vcc)", "v(p2,vccr)").replace("v(out,vcc)", "v(out,vccr)"))
    time, output, drive = kick_record(0.003)
    cases.write_wrdata(str(tmp_path / rails.KICK_FILE), [("time", time), ("v(out,vccr)", output),
                                                          ("v(p1,vss)", drive)])
    assert rails.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ringing_pct = " in out and "k_min = " in out
    # the pins case writes its vectors against vcc, which the default return does not read
    assert rails.main(["--dir", str(tmp_path), "--return", "vcc"]) == 1
    (tmp_path / rails.KICK_FILE).unlink()
    assert rails.main(["--dir", str(tmp_path)]) == 1


def test_post_script_of_the_pins_case(tmp_path, capsys):
    cases.write_pad(str(tmp_path))
    time, output, drive = kick_record(0.003)
    cases.write_wrdata(str(tmp_path / rails.KICK_FILE), [("time", time), ("v(out,vcc)", output),
                                                          ("v(p1,vss)", drive)])
    assert rails.main(["--dir", str(tmp_path), "--return", "vcc"]) == 0
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert figures["ringing_pct"] == pytest.approx(100 * 0.003 / figures["kick_peak_mv"] * 1e3, rel=1e-3)
    assert rails.main(["--dir", str(tmp_path)]) == 1
