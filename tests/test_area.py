import math
import shutil
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import area  # noqa: E402
from area import AreaError  # noqa: E402

PARAMETERS = ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*-48.0} + process_mc_factor*MC_PR_SWITCH\n"


# arithmetic

def test_linear_optimum_by_hand():
    # tau = 1 us, 1e-3 um2 per Ohm and 1 um2 per fF: R = sqrt(1e-6 * 1e15 / 1e-3) = 1 MOhm, C = 1 pF,
    # 1000 um2 each
    resistance, capacitance, total = area.linear_optimum(1e-6, 1e-3, 1e15)
    assert resistance == pytest.approx(1e6)
    assert capacitance == pytest.approx(1e-12)
    assert total == pytest.approx(2000)
    assert 1e-3 * resistance == pytest.approx(1e15 * capacitance)


def test_time_constant():
    assert area.time_constant(1203e-9) == pytest.approx(1203e-9 / math.log(2))
    assert area.time_constant(1e-6, 1 - math.exp(-1)) == pytest.approx(1e-6)


def test_sheet_at_temperature():
    assert area.sheet_at(277, 0.514e-3, 1.22e-6, 30, 30) == 277
    assert area.sheet_at(277, 0.514e-3, 1.22e-6, 30, -40) == pytest.approx(277 * (1 - 0.03598 + 0.005978))


def test_serpentine_picks_the_smallest_footprint():
    # 100 um of 1 um stripes at a 2 um pitch, 1 um margin and heads: five stripes of 20 um, 11 x 22 um
    shape = area.serpentine(100, 1, 1, 1, 1)
    assert (shape.stripes, shape.stripe_length) == (5, 20)
    assert (shape.width, shape.height, shape.area) == (11, 22, 242)
    for stripes in (4, 6):
        assert (stripes * 2 - 1 + 2) * (100 / stripes + 2) > shape.area


def test_plate_with_edge_term():
    plate = area.plate(2e-15 * 10.15 ** 2, 2e-15, 0.15, 0.74)
    assert plate.side == pytest.approx(10)
    assert plate.area == pytest.approx(11.48 ** 2)
    with pytest.raises(AreaError):
        area.plate(1e-18, 2e-15, 0.15, 0.74)


def test_search_without_overheads_finds_the_linear_optimum():
    # margin of half the spacing, no heads, no ring and no edge term leave only the linear areas
    classic = area.classic_rc(1e-6, 300, 2e-15, 0, 0.35, 0.48, 0.24, 0, 0)
    resistance, capacitance, total = classic.linear
    assert classic.resistance == pytest.approx(resistance, rel=2e-3)
    assert classic.area == pytest.approx(total, rel=1e-5)
    assert classic.resistance * classic.capacitance == pytest.approx(1e-6)


# kit models

def test_corner_parameter_at_corner_factor_one(tmp_path):
    path = tmp_path / "parameters_res_low.spice"
    path.write_text(PARAMETERS)
    value = area.corner_parameter(path, "sw_sky130_fd_pr__res_high_po_rs")
    assert (value.value, value.parameter, value.path) == (277, "sw_sky130_fd_pr__res_high_po_rs", path)


def test_model_file_without_the_parameter_fails(tmp_path):
    path = tmp_path / "parameters_res_low.spice"
    path.write_text(".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0}\n")
    with pytest.raises(AreaError, match="sw_sky130_fd_pr__res_high_po_rs"):
        area.corner_parameter(path, "sw_sky130_fd_pr__res_high_po_rs")
    with pytest.raises(AreaError, match="cannot read"):
        area.corner_parameter(tmp_path / "missing.spice", "sw_cap_mim_ca")


def test_kit_without_a_parameter_fails(tmp_path):
    source = Path(area.kit_root(), area.MODELS)
    folder = tmp_path / area.MODELS
    folder.mkdir(parents=True)
    for name in ("parameters_res_nom.spice", "parameters_res_low.spice", "parameters_cap_nom.spice",
                 "parameters_cap_low.spice", "models_resistors.spice", "models_capacitors.spice"):
        shutil.copy(source / name, folder / name)
    assert area.kit_values(tmp_path)["rsh_low"].value == 277

    text = (folder / "parameters_cap_low.spice").read_text()
    (folder / "parameters_cap_low.spice").write_text(text.replace("sw_cap_mim_ca", "sw_cap_mim_xx"))
    with pytest.raises(AreaError, match="sw_cap_mim_ca"):
        area.kit_values(tmp_path)


def test_body_model_must_take_the_sheet_parameter(tmp_path):
    path = tmp_path / "models_resistors.spice"
    text = (Path(area.kit_root(), area.MODELS) / "models_resistors.spice").read_text()
    path.write_text(text)
    values = area.resistor_temperature(path)
    assert (values["tc1"].value, values["tc2"].value, values["tnom"].value) == (0.514e-3, 0.122e-5, 30)

    path.write_text(text.replace("rsh = {sw_sky130_fd_pr__res_high_po_rs", "rsh = {325"))
    with pytest.raises(AreaError, match="rsh"):
        area.resistor_temperature(path)


def test_mim_model_shape_is_checked(tmp_path):
    path = tmp_path / "models_capacitors.spice"
    text = (Path(area.kit_root(), area.MODELS) / "models_capacitors.spice").read_text()
    path.write_text(text)
    area.check_mim_model(path)
    path.write_text(text.replace("wc = {w+sw_cap_mim_dw*1e6}", "wc = {w}"))
    with pytest.raises(AreaError, match="wc"):
        area.check_mim_model(path)


def test_kit_values_at_nominal_and_low():
    values = area.kit_values()
    assert (values["rsh_nom"].value, values["rsh_low"].value) == (325, 277)
    assert values["ca_low"].value == pytest.approx(1.78e-15)
    assert values["dw_low"].value == pytest.approx(0.055e-6)


# layouts

def write_gds(path, cells):
    library = gdstk.Library()
    for cell in cells:
        library.add(cell)
    library.write_gds(path)
    return path


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AreaError, match="missing"):
        area.read_cell(tmp_path / "none.gds", area.KIT_CELL)
    with pytest.raises(AreaError, match="make layout"):
        area.core(tmp_path / "none.gds")


def test_missing_cell_fails(tmp_path):
    other = gdstk.Cell("other")
    other.add(gdstk.rectangle((0, 0), (1, 1)))
    path = write_gds(tmp_path / "other.gds", [other])
    with pytest.raises(AreaError, match=area.KIT_CELL):
        area.read_cell(path, area.KIT_CELL)
    with pytest.raises(AreaError, match=area.KIT_CELL):
        area.kit_clamp(path, tmp_path / "unused.spice")


def test_gates_outside_device_sub_cells_fail(tmp_path):
    top = gdstk.Cell(area.KIT_CELL)
    top.add(gdstk.rectangle((0, 0), (2, 1), *area.LAYERS["diff"]))
    top.add(gdstk.rectangle((0.9, -0.5), (1.1, 1.5), *area.LAYERS["poly"]))
    spice = tmp_path / "cell.spice"
    spice.write_text(f".SUBCKT {area.KIT_CELL} drn src\n"
                     "Xn drn g src src sky130_fd_pr__nfet_01v8 m=1 w=1 l=0.2\n.ENDS\n")
    with pytest.raises(AreaError, match="outside its device sub-cells"):
        area.kit_clamp(write_gds(tmp_path / "cell.gds", [top]), spice)


def test_core_reads_its_box_and_the_resistor_overheads(tmp_path):
    resistor = gdstk.Cell(area.CORE_RESISTOR)
    resistor.add(gdstk.rectangle((-0.175, -14), (0.175, 14), *area.LAYERS["poly_resistor"]))
    resistor.add(gdstk.rectangle((-0.635, -16.28), (0.635, 16.28), *area.LAYERS["rpm"]))
    top = gdstk.Cell(area.CORE_CELL)
    top.add(gdstk.rectangle((0, 0), (20, 30)))
    top.add(gdstk.Reference(resistor, (5, 15)))
    core = area.core(write_gds(tmp_path / "trigger.gds", [top, resistor]))
    assert (core.width, core.height, core.area) == (20, 32.56, pytest.approx(651.2))
    assert (core.stripe_width, core.margin, core.head) == pytest.approx((0.35, 0.46, 2.28))

    path = write_gds(tmp_path / "bare.gds", [gdstk.Cell(area.CORE_CELL).add(gdstk.rectangle((0, 0), (1, 1)))])
    with pytest.raises(AreaError, match=area.CORE_RESISTOR):
        area.core(path)


def test_core_reads_a_bent_resistor(tmp_path):
    # two legs joined at the top, both heads at the bottom, the implant narrower over the bend
    resistor = gdstk.Cell(area.CORE_RESISTOR)
    for left in (-0.59, 0.24):
        resistor.add(gdstk.rectangle((left, -7.68), (left + 0.35, 9.41), *area.LAYERS["poly_resistor"]))
    resistor.add(gdstk.rectangle((-0.59, 9.41), (0.59, 9.76), *area.LAYERS["poly_resistor"]))
    resistor.add(gdstk.rectangle((-1.05, -9.96), (1.05, 9.21), *area.LAYERS["rpm"]))
    resistor.add(gdstk.rectangle((-0.79, 9.21), (0.79, 9.96), *area.LAYERS["rpm"]))
    top = gdstk.Cell(area.CORE_CELL)
    top.add(gdstk.rectangle((0, 0), (20, 30)))
    top.add(gdstk.Reference(resistor, (5, 15)))
    core = area.core(write_gds(tmp_path / "trigger.gds", [top, resistor]))
    assert (core.stripe_width, core.margin, core.head) == pytest.approx((0.35, 0.46, 2.28))


def test_roles_follow_the_connections():
    ports = ("drn", "ogc", "src")
    make = lambda nodes, model="sky130_fd_pr__nfet_01v8": area.Instance("X", model, nodes, 1, 7, 0.18)
    assert area.role(make(("a", "drn"), "sky130_fd_pr__res_generic_po"), ports) == "RC resistor"
    assert area.role(make(("src", "rc", "src", "src")), ports) == "MOS capacitors"
    assert area.role(make(("drn", "g", "src", "src")), ports) == "clamp transistor"
    assert area.role(make(("g", "rc", "src", "src")), ports) == "inverter"


def test_ambiguous_or_unmatched_sub_cells_fail():
    ports = ("drn", "src")
    resistor = area.Device("res", "resistor", resistor_length=100, resistor_width=0.33)
    netlist_resistor = area.Instance("XR", "sky130_fd_pr__res_generic_po", ("rc", "drn"), 1, 0.33, 100)
    clamp = area.Instance("XC", "sky130_fd_pr__nfet_01v8", ("drn", "g", "src", "src"), 20, 7, 0.18)
    inverter = area.Instance("XN", "sky130_fd_pr__nfet_01v8", ("g", "rc", "src", "src"), 2, 7, 0.18)
    big, small = area.Device("big", "nfet", 10, (0.18, 7)), area.Device("small", "nfet", 2, (0.18, 7))
    devices = [resistor, big, big, small]
    roles = area.assign(devices, [netlist_resistor, clamp, inverter], ports)
    assert {cell: owner for cell, (_, owner) in roles.items()} == {
        "res": "RC resistor", "big": "clamp transistor", "small": "inverter"}

    twins = [resistor, area.Device("one", "nfet", 2, (0.18, 7)), area.Device("two", "nfet", 2, (0.18, 7))]
    pair = [netlist_resistor, area.Instance("XA", clamp.model, clamp.nodes, 2, 7, 0.18),
            area.Instance("XB", inverter.model, inverter.nodes, 2, 7, 0.18)]
    with pytest.raises(AreaError, match="exactly one way"):
        area.assign(twins, pair, ports)
    with pytest.raises(AreaError, match="exactly one way"):
        area.assign(devices[:-1], [netlist_resistor, clamp, inverter], ports)


def test_kit_clamp_parts():
    clamp = area.kit_clamp()
    assert clamp.clamp_width == pytest.approx(204 * 7)
    assert clamp.resistor.resistor_width == pytest.approx(0.33)
    assert clamp.resistor.resistor_length == pytest.approx(1950, rel=0.01)
    # the inverter's NMOS box overlaps the capacitors' by a few um2
    assert sum(clamp.parts.values()) == pytest.approx(clamp.area, rel=1e-3)
    assert all(clamp.parts[part] > 0 for part in area.ROLES)
