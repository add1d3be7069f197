import pytest

from benches.hierarchy import DATA_LANE, instances, replace_nets, wire_estimates


def test_instances_come_in_the_order_asked(tmp_path):
    netlist = tmp_path / "lane.sp"
    netlist.write_text(".subckt lane a b vdd vss\nxone a mid vdd vss first $ load\n"
                       "xtwo mid b\n+ vdd vss second w=2\n* xthree is a comment\n.ends lane\n")
    assert instances(["xtwo", "xone"], netlist) == "xtwo mid b vdd vss second w=2\nxone a mid vdd vss first\n"


def test_a_missing_instance_fails(tmp_path):
    netlist = tmp_path / "lane.sp"
    netlist.write_text(".subckt lane a vss\nxone a vss first\n.ends lane\n")
    with pytest.raises(ValueError, match="xthree"):
        instances(["xone", "xthree"], netlist)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        instances(["xone"], tmp_path / "none.sp")


def test_the_data_lane_holds_the_front_end():
    lines = instances(["xctle1", "xctle2", "xdcoc"], DATA_LANE).splitlines()
    assert lines[0].split()[1:3] == ["rxp", "rxn"]
    assert lines[2].split()[-1] == "dcoc"


def test_nets_are_renamed_and_parameters_kept():
    line = "xctle1 rxp rxn out_p out_n vctrl cal ibias vdd vss ctle_stage rd=4.4"
    assert replace_nets(line, {"cal": "vss", "vdd": "vdd_ctle"}) == \
        "xctle1 rxp rxn out_p out_n vctrl vss ibias vdd_ctle vss ctle_stage rd=4.4"


def test_renaming_a_net_the_line_lacks_fails():
    with pytest.raises(ValueError, match="nowhere"):
        replace_nets("xone a b cell", {"nowhere": "a"})


# WIRE ESTIMATES

def test_wire_estimates_keep_the_deck_nets(tmp_path):
    hierarchy = tmp_path / "lane.sp"
    hierarchy.write_text(".subckt lane\ncw_ctle_p ctle_p vss 10f $ stage 2 out\ncw_word_clk word_clk vss 20f\n"
                         "xdac a b c thr_dac\n.ends\n")
    assert wire_estimates(hierarchy) == "cw_ctle_p ctle_p vss 10f\n"


def test_wire_estimates_on_nets_asked(tmp_path):
    hierarchy = tmp_path / "rx.sp"
    hierarchy.write_text(".subckt rx\ncw_ctle_p ctle_p vss 10f\ncw_ibias_a ibias_a vss 20f $ to the CTLE\n"
                         "cw_ibias_b ibias_b vss 30f\n.ends\n")
    assert wire_estimates(hierarchy, {"ibias_b", "ibias_a"}) == "cw_ibias_a ibias_a vss 20f\ncw_ibias_b ibias_b vss 30f\n"


def test_missing_wire_estimates_fail(tmp_path):
    hierarchy = tmp_path / "lane.sp"
    hierarchy.write_text(".subckt lane\n.ends\n")
    with pytest.raises(ValueError):
        wire_estimates(hierarchy)
