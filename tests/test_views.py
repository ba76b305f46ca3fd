import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cells import bias_mirror, load_mirror
from vibrant_tiles import views
from vibrant_tiles.devices import Drawing
from vibrant_tiles.tech import LAYERS, kit
from vibrant_tiles.views import ViewError, read_ports, write_views

CASES = Path(__file__).parent / "cases" / "views"
PAIR_PORTS = ["D1", "D2", "G1", "G2", "S", "VSS"]
DBU = 0.001


@pytest.fixture(scope="module")
def mirror_builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    bias_mirror.build(folder)
    load_mirror.build(folder)
    return folder


@pytest.fixture
def built(pair_build, mirror_builds):
    """Build folder of each MOS cell."""
    return {"pair": pair_build, "bias_mirror": mirror_builds, "load_mirror": mirror_builds}


def read_lef(path):
    """MACRO, ORIGIN, SIZE, PIN ports and OBS of a one-macro LEF, in um."""
    macro = {"pins": {}, "obs": {}}
    pin = None
    target = None
    layer = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "MACRO":
            macro["name"] = words[1]
        elif key == "ORIGIN":
            macro["origin"] = (float(words[1]), float(words[2]))
        elif key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            pin = {"name": words[1], "rects": []}
            macro["pins"][words[1]] = pin
            target = pin["rects"]
        elif key in ("DIRECTION", "USE") and pin is not None:
            pin[key.lower()] = words[1]
        elif key == "OBS":
            pin = None
            target = "obs"
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            box = tuple(float(word) for word in words[1:5])
            if target == "obs":
                macro["obs"].setdefault(layer, []).append(box)
            else:
                target.append((layer, box))
        elif key == "POLYGON":
            raise AssertionError(f"{path}: a POLYGON in a Manhattan cell")
    return macro


def read_pin_list(path):
    pins = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        words = line.split()
        shapes = [(words[index], tuple(float(word) for word in words[index + 1:index + 5]))
                  for index in range(3, len(words), 5)]
        pins.append((words[0], words[1], words[2], shapes))
    return pins


def layout_pins(gds, metal="met1"):
    """Label text and pin box of each labelled pin shape, read shape by shape."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boxes = [shape.dbox for shape in top.shapes(layout.layer(*LAYERS[f"{metal}.pin"])).each()]
    found = {}
    for shape in top.shapes(layout.layer(*LAYERS[f"{metal}.label"])).each():
        point = shape.dtext.position()
        for box in boxes:
            if box.contains(point):
                found[shape.dtext.string] = (round(box.left, 3), round(box.bottom, 3),
                                             round(box.right, 3), round(box.top, 3))
    return found


def metal_region(gds, metal):
    """Shapes of one layer as a region of their own, free of the layout they came from."""
    layout = db.Layout()
    layout.read(str(gds))
    shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[metal])))
    return db.Region(list(shapes.each())), layout.dbu


def boundary(gds):
    region, dbu = metal_region(gds, "boundary")
    return region.bbox().to_dtype(dbu)


def to_box(rect):
    return db.DBox(*rect).to_itype(DBU)


# pins

def reorder(pair_copy, order):
    """Give the pair's .subckt its ports in another order; the netlister's own order is sorted."""
    ports = PAIR_PORTS if order == "netlist" else PAIR_PORTS[::-1]
    netlist = pair_copy["netlist"]
    netlist.write_text(netlist.read_text().replace(".subckt pair " + " ".join(PAIR_PORTS),
                                                   ".subckt pair " + " ".join(ports)))
    return ports


@pytest.mark.parametrize("order", ["netlist", "reversed"])
def test_pair_pins_in_netlist_order(pair_copy, order):
    ports = reorder(pair_copy, order)
    build = pair_copy["gds"].parent.parent
    written = write_views("pair", build)
    pins = read_pin_list(written["views"])
    assert [pin[0] for pin in pins] == ports
    drawn = layout_pins(pair_copy["gds"])
    for name, direction, use, shapes in pins:
        assert direction == "INOUT"
        assert use == ("GROUND" if name == "VSS" else "SIGNAL")
        assert shapes == [("met1", drawn[name])]


@pytest.mark.parametrize("order", ["netlist", "reversed"])
def test_pair_lef_pins_equal_pin_list(pair_copy, order):
    ports = reorder(pair_copy, order)
    build = pair_copy["gds"].parent.parent
    written = write_views("pair", build)
    macro = read_lef(written["lef"])
    assert list(macro["pins"]) == ports
    for name, direction, use, shapes in read_pin_list(written["views"]):
        pin = macro["pins"][name]
        assert (pin["direction"], pin["use"]) == (direction, use)
        assert pin["rects"] == shapes


def test_supply_of_load_mirror_is_power(built, tmp_path):
    shutil.copytree(built["load_mirror"], tmp_path / "build")
    macro = read_lef(write_views("load_mirror", tmp_path / "build")["lef"])
    assert macro["pins"]["VDD"]["use"] == "POWER"
    assert [macro["pins"][name]["use"] for name in ("N1", "N2", "OUT")] == ["SIGNAL"] * 3


def test_continued_subckt_line_gives_every_port():
    assert read_ports(CASES / "continued.spice", "pair") == PAIR_PORTS


def test_pins_on_met3_and_met4(tmp_path):
    drawing = Drawing("plates")
    drawing.box("met3", 0, 0, 10, 10)
    drawing.box("met4", 1, 1, 9, 9)
    drawing.box("met2", 2, 2, 4, 4)
    drawing.label("BOT", "met3", 0, 0, 1, 1)
    drawing.label("TOP", "met4", 8, 8, 9, 9)
    drawing.box("boundary", -1, -1, 11, 11)
    (tmp_path / "gds").mkdir()
    (tmp_path / "netlist").mkdir()
    drawing.write(tmp_path / "gds" / "plates.gds")
    (tmp_path / "netlist" / "plates.spice").write_text(
        ".subckt plates TOP BOT\nC1 TOP BOT 1p\n.ends plates\n")
    macro = read_lef(write_views("plates", tmp_path)["lef"])
    assert macro["pins"]["TOP"]["rects"] == [("met4", (8.0, 8.0, 9.0, 9.0))]
    assert macro["pins"]["BOT"]["rects"] == [("met3", (0.0, 0.0, 1.0, 1.0))]
    assert set(macro["obs"]) == {"met2", "met3", "met4"}


# size and cover

@pytest.mark.parametrize("cell", ["pair", "bias_mirror", "load_mirror"])
def test_lef_size_is_the_boundary(built, tmp_path, cell):
    shutil.copytree(built[cell], tmp_path / "build")
    macro = read_lef(write_views(cell, tmp_path / "build")["lef"])
    box = boundary(tmp_path / "build" / "gds" / f"{cell}.gds")
    assert macro["name"] == cell
    assert macro["size"] == (round(box.width(), 3), round(box.height(), 3))
    assert macro["origin"] == (round(-box.left, 3), round(-box.bottom, 3))


@pytest.mark.parametrize("cell", ["pair", "bias_mirror", "load_mirror"])
@pytest.mark.parametrize("metal", ["li1", "met1", "met2"])
def test_every_metal_shape_under_pin_or_obs(built, tmp_path, cell, metal):
    shutil.copytree(built[cell], tmp_path / "build")
    macro = read_lef(write_views(cell, tmp_path / "build")["lef"])
    drawn, dbu = metal_region(tmp_path / "build" / "gds" / f"{cell}.gds", metal)
    assert dbu == DBU
    assert not drawn.is_empty()
    covered = db.Region()
    for pin in macro["pins"].values():
        for layer, rect in pin["rects"]:
            if layer == metal:
                covered.insert(to_box(rect))
    for rect in macro["obs"].get(metal, []):
        covered.insert(to_box(rect))
    bare = drawn - covered
    assert bare.is_empty(), f"{metal} outside every PIN and OBS: {bare.bbox().to_dtype(dbu)}"


def test_obs_leaves_the_pins_free(pair_copy):
    build = pair_copy["gds"].parent.parent
    macro = read_lef(write_views("pair", build)["lef"])
    obs = db.Region([to_box(rect) for rect in macro["obs"]["met1"]])
    for pin in macro["pins"].values():
        for layer, rect in pin["rects"]:
            assert (obs & db.Region(to_box(rect))).is_empty(), pin["name"]


# determinism and commit

def test_two_writes_are_identical(pair_build, tmp_path):
    outputs = []
    for name in ("first", "second"):
        folder = tmp_path / name / "build"
        shutil.copytree(pair_build, folder)
        written = write_views("pair", folder)
        again = {key: path.read_bytes() for key, path in write_views("pair", folder).items()}
        assert again == {key: path.read_bytes() for key, path in written.items()}
        outputs.append(again)
    assert outputs[0] == outputs[1]
    for text in outputs[0].values():
        assert str(tmp_path).encode() not in text
        assert b"generated by vibrant_tiles.views" in text


def test_commit_copies_netlist_and_views(pair_copy, tmp_path):
    build = pair_copy["gds"].parent.parent
    write_views("pair", build)
    root = tmp_path / "checkout"
    copied = views.commit("pair", build, root)
    assert [path.relative_to(root).as_posix() for path in copied] == [
        "netlist/pair.spice", "views/pair.pins", "lef/pair.lef", "symbols/pair.sym"]
    assert (root / "lef" / "pair.lef").read_bytes() == (build / "lef" / "pair.lef").read_bytes()
    assert (root / "netlist" / "pair.spice").read_bytes() == pair_copy["netlist"].read_bytes()


def test_command_line_fails_on_a_broken_cell(pair_copy, capsys):
    build = pair_copy["gds"].parent.parent
    assert views.main([str(build), "pair"]) == 0
    pair_copy["netlist"].unlink()
    assert views.main([str(build), "pair"]) == 1
    assert "views pair:" in capsys.readouterr().err


# broken layouts

def edit(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def find_text(layout, top, string):
    for shape in top.shapes(layout.layer(*LAYERS["met1.label"])).each():
        if shape.text_string == string:
            return shape
    raise LookupError(string)


def pin_box(layout, top, string):
    """The met1.pin shape under a port's label."""
    point = find_text(layout, top, string).dtext.position()
    for shape in top.shapes(layout.layer(*LAYERS["met1.pin"])).each():
        if shape.dbox.contains(point):
            return shape
    raise LookupError(string)


def run(pair_copy):
    return write_views("pair", pair_copy["gds"].parent.parent)


def test_port_without_pin_shape_fails(pair_copy):
    layout, top = edit(pair_copy["gds"])
    pin_box(layout, top, "G1").delete()
    layout.write(str(pair_copy["gds"]))
    with pytest.raises(ViewError, match=r"no pin shape for G1 "):
        run(pair_copy)


@pytest.mark.parametrize("step, passes", [(0, True), (1, False)])
def test_label_on_the_pin_edge(pair_copy, step, passes):
    layout, top = edit(pair_copy["gds"])
    box = pin_box(layout, top, "G1").dbox
    text = find_text(layout, top, "G1")
    text.dtext = db.DText("G1", db.DTrans(db.DVector(box.right + step * DBU, box.center().y)))
    layout.write(str(pair_copy["gds"]))
    if passes:
        run(pair_copy)
    else:
        with pytest.raises(ViewError, match=r"has no met1.label text"):
            run(pair_copy)


@pytest.mark.parametrize("step, passes", [(0, True), (1, False)])
def test_pin_past_its_metal(pair_copy, step, passes):
    layout, top = edit(pair_copy["gds"])
    shape = pin_box(layout, top, "G1")
    box = shape.dbox
    shape.dbox = db.DBox(box.left, box.bottom, box.right, box.top + step * DBU)
    layout.write(str(pair_copy["gds"]))
    if passes:
        run(pair_copy)
    else:
        with pytest.raises(ViewError, match=r"met1.pin reaches past the met1 drawing"):
            run(pair_copy)


def test_label_of_no_port_fails(pair_copy):
    layout, top = edit(pair_copy["gds"])
    find_text(layout, top, "S").text_string = "SX"
    layout.write(str(pair_copy["gds"]))
    with pytest.raises(ViewError, match=r"labelled SX, which is no port"):
        run(pair_copy)


def test_pin_with_two_labels_fails(pair_copy):
    layout, top = edit(pair_copy["gds"])
    point = find_text(layout, top, "D2").dtext.position()
    top.shapes(layout.layer(*LAYERS["met1.label"])).insert(db.DText("D1", db.DTrans(db.DVector(point))))
    layout.write(str(pair_copy["gds"]))
    with pytest.raises(ViewError, match=r"carries labels D1, D2"):
        run(pair_copy)


def test_missing_boundary_fails(pair_copy):
    layout, top = edit(pair_copy["gds"])
    top.shapes(layout.layer(*LAYERS["boundary"])).clear()
    layout.write(str(pair_copy["gds"]))
    with pytest.raises(ViewError, match=r"no boundary shape"):
        run(pair_copy)


def test_boundary_of_two_boxes_fails(pair_copy):
    layout, top = edit(pair_copy["gds"])
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(db.DBox(-20, -20, -19, -19))
    layout.write(str(pair_copy["gds"]))
    with pytest.raises(ViewError, match=r"not one rectangle"):
        run(pair_copy)


def test_second_top_cell_fails(pair_copy):
    layout, top = edit(pair_copy["gds"])
    layout.create_cell("stray")
    layout.write(str(pair_copy["gds"]))
    with pytest.raises(ViewError, match=r"expected one top cell, found 2"):
        run(pair_copy)


def test_missing_gds_fails(pair_copy):
    pair_copy["gds"].unlink()
    with pytest.raises(ViewError, match=r"no such file"):
        run(pair_copy)


def test_truncated_gds_fails(pair_copy):
    data = pair_copy["gds"].read_bytes()
    pair_copy["gds"].write_bytes(data[:len(data) // 2])
    with pytest.raises(ViewError, match=r"cannot read GDS"):
        run(pair_copy)


def test_text_as_gds_fails(pair_copy):
    shutil.copyfile(CASES / "not_a_layout.gds", pair_copy["gds"])
    with pytest.raises(ViewError, match=r"cannot read GDS"):
        run(pair_copy)


# broken netlists

def test_missing_netlist_fails(pair_copy):
    pair_copy["netlist"].unlink()
    with pytest.raises(ViewError, match=r"no netlist"):
        run(pair_copy)


def test_binary_netlist_fails(pair_copy):
    shutil.copyfile(pair_copy["gds"], pair_copy["netlist"])
    with pytest.raises(ViewError, match=r"garbled netlist|no complete .subckt"):
        run(pair_copy)


@pytest.mark.parametrize("case, message", [
    ("no_ends.spice", r"no complete .subckt pair"),
    ("two_subckts.spice", r"a second .subckt"),
    ("other_cell.spice", r".subckt pear, expected pair"),
    ("repeated_port.spice", r"repeats ports S"),
    ("no_ports.spice", r".subckt without a name or ports"),
])
def test_garbled_netlist_fails(pair_copy, case, message):
    shutil.copyfile(CASES / case, pair_copy["netlist"])
    with pytest.raises(ViewError, match=message):
        run(pair_copy)


def test_netlist_with_a_port_the_layout_lacks_fails(pair_copy):
    text = pair_copy["netlist"].read_text().replace(".subckt pair D1 D2", ".subckt pair D1 D2 D3")
    pair_copy["netlist"].write_text(text)
    with pytest.raises(ViewError, match=r"no pin shape for D3 "):
        run(pair_copy)


# symbol

def symbol_pins(path):
    """Name and centre of every pin box (layer 5) of an xschem symbol."""
    pins = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            pins.append((match[5], (x0 + x1) / 2, (y0 + y1) / 2))
    return pins


@pytest.mark.parametrize("order", ["netlist", "reversed"])
def test_symbol_text(pair_copy, order):
    ports = reorder(pair_copy, order)
    build = pair_copy["gds"].parent.parent
    text = write_views("pair", build)["symbols"].read_text()
    assert text.startswith("v {xschem version=")
    properties = re.search(r"^K \{(.*?)^\}", text, re.S | re.M)[1]
    assert "type=subcircuit" in properties
    assert 'format="@name ' + " ".join(f"@@{port}" for port in ports) + ' @symname"' in properties
    assert 'template="name=x1"' in properties
    assert [name for name, x, y in symbol_pins(build / "symbols" / "pair.sym")] == ports


def xschem_batch(folder, symbol):
    """Load a symbol under the kit's xschemrc, then netlist a schematic holding one instance of it.

    Each pin of the instance meets a lab_pin that names its net n_PORT. xschem exits 0
    even when the script fails, so what it prints and writes is judged, never its status.
    """
    rc = kit().root / "libs.tech" / "xschem" / "xschemrc"
    assert rc.is_file(), rc
    assert shutil.which("xschem"), "xschem is not installed"
    cell = symbol.stem
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (name, x, y) in enumerate(symbol_pins(symbol)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=n_{name}}}")
    (folder / "top.sch").write_text("\n".join(lines) + "\n")
    (folder / "out").mkdir()
    script = folder / "load.tcl"
    script.write_text(
        f"append XSCHEM_LIBRARY_PATH :{symbol.parent}\n"
        f"xschem load {symbol}\n"
        "set pins {}\n"
        "for {set i 0} {$i < [xschem get rects 5]} {incr i} {lappend pins [xschem getprop rect 5 $i name]}\n"
        'puts "pins: $pins"\n'
        f"set netlist_dir {folder / 'out'}\n"
        "set netlist_type spice\n"
        f"xschem load {folder / 'top.sch'}\n"
        "xschem netlist\n"
        'puts "script done"\n')
    result = subprocess.run(["xschem", "-x", "-q", "-r", "--pipe", "--rcfile", str(rc), "--script", str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert f"Sourcing {rc} init file" in result.stderr, result.stderr
    assert "script done" in result.stdout, result.stderr
    pins = re.search(r"^pins: (.*)$", result.stdout, re.M)[1].split()
    netlist = (folder / "out" / "top.spice").read_text()
    instance = re.search(r"^x1 .*$", netlist, re.M)
    return pins, instance[0] if instance else None, netlist


@pytest.mark.parametrize("order", ["netlist", "reversed"])
def test_symbol_loads_under_kit_xschemrc(pair_copy, tmp_path, order):
    ports = reorder(pair_copy, order)
    build = pair_copy["gds"].parent.parent
    symbol = write_views("pair", build)["symbols"]
    pins, instance, netlist = xschem_batch(tmp_path, symbol)
    assert pins == ports
    assert instance == "x1 " + " ".join(f"n_{port}" for port in ports) + " pair"
    assert ".subckt pair" not in netlist


def test_symbol_batch_sees_a_damaged_symbol(pair_copy, tmp_path):
    build = pair_copy["gds"].parent.parent
    symbol = write_views("pair", build)["symbols"]
    text = symbol.read_text()
    text = "\n".join(line for line in text.splitlines() if "{name=G2 " not in line) + "\n"
    symbol.write_text(text.replace("@@G1 @@G2", "@@G2 @@G1"))
    pins, instance, netlist = xschem_batch(tmp_path, symbol)
    assert "G2" not in pins
    assert instance != "x1 " + " ".join(f"n_{port}" for port in PAIR_PORTS) + " pair"
