import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

TOLERANCE = rules.TOLERANCE


def box(x0, y0, x1, y1, layer=0, datatype=0):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype)


# LU.b DISTANCE

def test_lub_distance_to_a_tie_beside_the_area():
    assert rules.lub_distance([box(0, 0, 10, 2)], [box(15, 0, 17, 2)]) == pytest.approx(15, abs=TOLERANCE)


def test_lub_distance_is_euclidean_to_a_corner():
    distance = rules.lub_distance([box(0, 0, 2, 2)], [box(5, 6, 6, 7)])
    assert distance == pytest.approx(math.hypot(5, 6), abs=TOLERANCE)


def test_lub_distance_of_a_long_strip_is_its_far_end():
    # the near end is 1 um from the tie, so the whole strip touches the tie grown by 20 um
    assert rules.lub_distance([box(0, 0, 40, 1)], [box(41, 0, 42, 1)]) == pytest.approx(41, abs=TOLERANCE)


def test_lub_distance_peaks_inside_the_area():
    # the worst point lies on the long arm of the L, midway between the ties at x = 0 and x = 22
    area = gdstk.boolean(box(0, 0, 30, 4), box(0, 0, 4, 20), "or")
    ties = [box(-1, 0, 0, 4), box(22, -1, 23, 5), box(0, 20, 4, 21)]
    assert rules.lub_distance(area, ties) == pytest.approx(11, abs=TOLERANCE)


def test_lub_distance_takes_the_farther_area_in_both_orders():
    near, far = box(0, 0, 2, 2), box(0, 10, 2, 12)
    tie = [box(5, 0, 6, 2)]
    assert rules.lub_distance([near, far], tie) == pytest.approx(math.hypot(5, 10), abs=TOLERANCE)
    assert rules.lub_distance([far, near], tie) == pytest.approx(math.hypot(5, 10), abs=TOLERANCE)


def test_lub_layers_ignore_areas_in_nwell():
    activ = [box(0, 0, 2, 2), box(5, 0, 6, 2), box(3, 0, 4, 2), box(100, 0, 102, 2)]
    psd = [box(4.5, -1, 6.5, 3), box(2.5, -1, 4.5, 3)]
    nwell = [box(2.8, -1, 4.2, 3), box(99, -1, 103, 3)]
    nplus, ties = rules.lub_layers(activ, psd, nwell)
    # the pSD area in NWell at 1 um is no tie and the N+ area in NWell at 100 um is no N+ area
    assert rules.lub_distance(nplus, ties) == pytest.approx(5, abs=TOLERANCE)


def test_lub_distance_needs_an_area_and_a_tie():
    with pytest.raises(rules.LayoutError):
        rules.lub_distance([], [box(0, 0, 1, 1)])
    with pytest.raises(rules.LayoutError):
        rules.lub_distance([box(0, 0, 1, 1)], [])


# WIDE-LINE SPACING

M1 = (0.3, 1.0, 0.22)
MN = (0.39, 1.0, 0.24)
M1_WIDE = (10.0, 10.0, 0.6)
TM2 = (5.0, 50.0, 5.0)


def test_wide_metal1_beside_a_narrow_line():
    count, ratio = rules.wide_spacing([box(0, 0, 5, 0.5), box(0, 0.83, 5, 1.03)], *M1)
    assert count == 1 and ratio == pytest.approx(0.33 / 0.22)


def test_wide_metal2_beside_a_narrow_line():
    count, ratio = rules.wide_spacing([box(0, 0, 5, 0.4), box(0, 0.76, 5, 0.96)], *MN)
    assert count == 1 and ratio == pytest.approx(0.36 / 0.24)


def test_lines_at_the_width_threshold_are_not_wide():
    assert rules.wide_spacing([box(0, 0, 5, 0.3), box(0, 0.63, 5, 0.83)], *M1) == (0, None)
    assert rules.wide_spacing([box(0, 0, 5, 0.39), box(0, 0.75, 5, 0.95)], *MN) == (0, None)


def test_parallel_run_just_under_and_over_the_threshold():
    wide = box(0, 0, 5, 0.5)
    assert rules.wide_spacing([wide, box(2, 0.83, 2.99, 1.03)], *M1) == (1, None)
    count, ratio = rules.wide_spacing([wide, box(2, 0.83, 3.01, 1.03)], *M1)
    assert ratio == pytest.approx(0.33 / 0.22)


def test_neighbours_on_every_side_in_both_orders():
    wide = box(0, 0, 5, 5)
    for near, far in [(0.33, 0.44), (0.44, 0.33)]:
        above, below = box(0, 5 + near, 5, 6), box(0, -1, 5, -far)
        assert rules.wide_spacing([wide, above, below], *M1)[1] == pytest.approx(0.33 / 0.22)
        right, left = box(5 + near, 0, 6, 5), box(-1, 0, -far, 5)
        assert rules.wide_spacing([wide, right, left], *M1)[1] == pytest.approx(0.33 / 0.22)


def test_two_wide_lines_with_different_gaps_in_both_orders():
    first = [box(0, 0, 5, 0.5), box(0, 0.83, 5, 1.03)]
    second = [box(0, 10, 5, 10.5), box(0, 10.94, 5, 11.14)]
    for metal in (first + second, second + first):
        count, ratio = rules.wide_spacing(metal, *M1)
        assert count == 2 and ratio == pytest.approx(0.33 / 0.22)


def test_least_gap_along_one_edge_in_both_orders():
    wide = box(0, 0, 5, 0.5)
    for first, second in [(0.33, 0.44), (0.44, 0.33)]:
        metal = [wide, box(0, 0.5 + first, 2.4, 0.7 + first), box(2.6, 0.5 + second, 5, 0.7 + second)]
        assert rules.wide_spacing(metal, *M1)[1] == pytest.approx(0.33 / 0.22)
        assert rules.wide_spacing(metal[::-1], *M1)[1] == pytest.approx(0.33 / 0.22)


def test_notch_of_the_same_polygon():
    comb = gdstk.boolean(box(0, 0, 5, 5), box(2, 1, 2.33, 5), "not")
    assert rules.wide_spacing(comb, *M1)[1] == pytest.approx(0.33 / 0.22)


def test_slot_in_a_ring_keeps_whole_edges():
    ring = gdstk.boolean(box(0, 0, 10, 10), box(3, 3, 3.33, 7), "not")
    outline = rules.edges(ring)
    assert outline[0, 0.0, -1] == [(0, 10)]
    assert sum(high - low for spans in outline.values() for low, high in spans) == pytest.approx(40 + 8.66)
    assert rules.wide_spacing(ring, *M1)[1] == pytest.approx(0.33 / 0.22)


def test_topmetal2_tier():
    wide = box(0, 0, 60, 6)
    assert rules.wide_spacing([wide, box(0, 13.5, 60, 17.5)], *TM2) == (1, pytest.approx(1.5))
    assert rules.wide_spacing([wide, box(0, 13.5, 49, 17.5)], *TM2) == (1, None)


def test_ten_micron_tier():
    metal = [box(0, 0, 20, 12), box(0, 12.9, 20, 13.1)]
    assert rules.wide_spacing(metal, *M1) == (1, None)
    assert rules.wide_spacing(metal, *M1_WIDE)[1] == pytest.approx(1.5)
    assert rules.wide_spacing([box(0, 0, 20, 9.9), box(0, 10.8, 20, 12)], *M1_WIDE) == (0, None)


def test_spacing_figures_over_layers():
    layers = {name: [] for name in rules.METALS}
    layers["metal1"] = [box(0, 0, 20, 12), box(0, 12.9, 20, 13.1)]
    layers["metal3"] = [box(0, 0, 5, 0.5), box(0, 0.8, 5, 1.0)]
    result = rules.spacing_figures(layers)
    assert result == pytest.approx({"wide_space_ratio": 1.25, "wide_lines": 2,
                                    "wide_space_ratio_metal1": 1.5, "wide_space_ratio_metal3": 1.25})


def test_spacing_figures_without_a_neighbour_read_at_least_the_window():
    layers = {name: [] for name in rules.METALS}
    layers["metal2"] = [box(0, 0, 5, 0.5)]
    assert rules.spacing_figures(layers) == {"wide_space_ratio": rules.WINDOW, "wide_lines": 1}


def test_spacing_rejects_non_manhattan_metal():
    with pytest.raises(rules.LayoutError):
        rules.wide_spacing([gdstk.Polygon([(0, 0), (5, 0), (5, 5)]), box(0, 5.5, 5, 6)], *M1)


def test_spacing_needs_a_wide_line():
    layers = {name: [] for name in rules.METALS}
    layers["metal1"] = [box(0, 0, 5, 0.2)]
    with pytest.raises(rules.LayoutError):
        rules.spacing_figures(layers)


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def parse(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def write(path, *cells):
    library = gdstk.Library()
    for cell in cells:
        library.add(cell)
    library.write_gds(path)
    return path


def block():
    cell = gdstk.Cell("block")
    cell.add(box(0, 0, 2, 2, *rules.ACTIV), box(10, 0, 11, 2, *rules.ACTIV), box(9.5, -1, 11.5, 3, *rules.PSD))
    cell.add(box(0, 0, 5, 0.5, *rules.METALS["metal1"]), box(0, 0.83, 5, 1.03, *rules.METALS["metal1"]))
    return cell


def test_command_line_flattens_the_top_cell(tmp_path):
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(block(), (0, 20)))
    top.add(box(0, 40, 5, 40.6, *rules.METALS["metal2"]), box(0, 41, 5, 41.2, *rules.METALS["metal2"]))
    # pins and text beside the lines must not count
    top.add(box(0, 20.55, 5, 20.6, 8, 2), box(-30, 20, -28, 22, 1, 2), box(0, 40.65, 5, 40.7, 10, 25))
    done = run(write(tmp_path / "top.gds", top, block()))
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert figures["lub_distance_um"] == pytest.approx(10, abs=0.001)
    assert figures["wide_space_ratio"] == pytest.approx(1.5, abs=1e-4)
    assert figures["wide_space_ratio_metal1"] == pytest.approx(1.5, abs=1e-4)
    assert figures["wide_space_ratio_metal2"] == pytest.approx(0.4 / 0.24, abs=1e-4)
    assert figures["wide_lines"] == 2


def test_command_line_picks_a_cell(tmp_path):
    path = write(tmp_path / "two.gds", block(), gdstk.Cell("spare"))
    assert run(path).returncode != 0
    done = run(path, "--cell", "block")
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout)["lub_distance_um"] == pytest.approx(10, abs=0.001)
    assert run(path, "--cell", "absent").returncode != 0


def test_command_line_fails_on_a_missing_or_garbled_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    done = run(garbled)
    assert done.returncode != 0 and " = " not in done.stdout


def test_command_line_fails_without_n_plus_or_wide_lines(tmp_path):
    cell = block()
    cell.filter([rules.ACTIV])
    done = run(write(tmp_path / "no_nplus.gds", cell))
    assert done.returncode != 0 and "lub_distance_um" not in done.stdout
    assert "wide_space_ratio" in parse(done.stdout)

    cell = block()
    cell.filter([rules.METALS["metal1"]])
    done = run(write(tmp_path / "no_wide.gds", cell))
    assert done.returncode != 0 and "wide_space_ratio" not in done.stdout
    assert parse(done.stdout)["lub_distance_um"] == pytest.approx(10, abs=0.001)


def labelled_block():
    cell = block()
    for text, x in (("A", 0.5), ("vss", 2.5)):
        cell.add(gdstk.Label(text, (x, 0.2), layer=8, texttype=25))
    return cell


def test_command_line_checks_the_ports_against_the_netlist(tmp_path):
    path = write(tmp_path / "block.gds", labelled_block())
    netlist = tmp_path / "block.spice"
    netlist.write_text("* extracted\n.subckt other X\n.ends\n.subckt block A\n+ VSS\nX1 A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    done = run(path, "--netlist", netlist)
    assert done.returncode == 0, done.stderr
    netlist.write_text(".subckt block A B VSS\n.ends\n")
    assert run(path, "--netlist", netlist).returncode != 0
    netlist.write_text(".subckt other A VSS\n.ends\n")
    assert run(path, "--netlist", netlist).returncode != 0
    assert run(path, "--netlist", tmp_path / "absent.spice").returncode != 0



# EXTRACTED COUPLING

CASES = ROOT / "tests/cases"
SOURCES = ["s1", "s2"]


def test_coupling_sums_both_orders_within_the_cell():
    ports, lines = rules.read_subcircuit(CASES / "extracted_coupling.spice", "core")
    assert ports == ["INP", "INN", "OUT", "VDD", "VSS"]
    figures = rules.coupling_figures(ports, lines, [("INP", "OUT"), ("INN", "OUT"), ("dp", "OUT")])
    assert figures == pytest.approx({"inp_out_ff": 2.0, "inn_out_ff": 3.0, "dp_out_ff": 3.25})


def test_source_rail_coupling_takes_the_worst_source_per_rail_in_both_orders():
    ports, lines = rules.read_subcircuit(CASES / "extracted_coupling.spice", "core")
    for sources in (SOURCES, SOURCES[::-1]):
        figures = rules.coupling_figures(ports, lines, sources=sources)
        assert figures == pytest.approx({"source_vdd_ff": 0.7, "source_vss_ff": 1.2, "source_rail_ff": 1.2})


def test_coupling_between_nets_with_no_capacitor_is_zero():
    ports, lines = rules.read_subcircuit(CASES / "extracted_coupling.spice", "core")
    assert rules.coupling_figures(ports, lines, [("INP", "INN")]) == {"inp_inn_ff": 0.0}


def test_coupling_fails_on_an_unknown_net_or_a_garbled_value():
    ports, lines = rules.read_subcircuit(CASES / "extracted_coupling.spice", "core")
    with pytest.raises(rules.LayoutError, match="no net s3"):
        rules.coupling_figures(ports, lines, sources=["s1", "s3"])
    ports, lines = rules.read_subcircuit(CASES / "extracted_garbled.spice", "core")
    with pytest.raises(rules.LayoutError, match="three"):
        rules.coupling_figures(ports, lines, [("INP", "OUT")])


def test_netlist_without_the_subcircuit_or_its_end_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.read_subcircuit(CASES / "extracted_coupling.spice", "absent")
    with pytest.raises(rules.LayoutError):
        rules.read_subcircuit(tmp_path / "absent.spice", "core")
    cut_short = tmp_path / "short.spice"
    cut_short.write_text((CASES / "extracted_coupling.spice").read_text().replace(".ends core", ""))
    with pytest.raises(rules.LayoutError, match="no .ends"):
        rules.read_subcircuit(cut_short, "core")


def test_spice_values():
    assert rules.spice_number("0.5f") == pytest.approx(0.5e-15)
    assert rules.spice_number("2.5e-15") == pytest.approx(2.5e-15)
    assert rules.spice_number("1MEG") == pytest.approx(1e6)
    assert rules.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(rules.LayoutError):
        rules.spice_number("f5")


# PAIRS AND COUPLING ON THE COMMAND LINE

def test_command_line_prints_pairs_and_coupling(tmp_path):
    import test_nets

    cell = test_nets.layout(test_nets.side_by_side(2))
    cell.add(gdstk.Reference(block(), (0, 20)))
    path = write(tmp_path / "pairs.gds", cell, block())
    netlist = CASES / "extracted_pairs.spice"
    done = run(path, "--netlist", netlist, "--inputs", "INP", "INN", "--coupling", "INP:d1", "INN:d1",
               "--sources", "s1", "s2", "--rails", "w")
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    assert figures["pairs"] == 2
    assert figures["pair_separation_spread_um"] == pytest.approx(0, abs=1e-4)
    assert figures["pair_separation_max_um"] == pytest.approx(2, abs=1e-4)
    assert figures["inp_d1_ff"] == pytest.approx(2.0, abs=1e-4)
    assert figures["inn_d1_ff"] == pytest.approx(0.25, abs=1e-4)
    assert figures["source_w_ff"] == pytest.approx(1.0, abs=1e-4)

    # a pair broken in the GDS loses the pair figures but keeps the rest
    broken = test_nets.layout(test_nets.side_by_side(2), broken=(0, True))
    broken.add(gdstk.Reference(block(), (0, 20)))
    done = run(write(tmp_path / "broken.gds", broken, block()), "--netlist", netlist, "--inputs", "INP", "INN")
    assert done.returncode != 0 and "pair_separation" not in done.stdout
    assert "lub_distance_um" in done.stdout

    # coupling needs the netlist
    assert run(path, "--coupling", "INP:d1").returncode != 0
