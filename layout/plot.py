# Usage: $PYTHON_EXE layout/plot.py GDS PNG WIDTH NETS DUMMY
# NETS lists the bottom-plate tracks left to right as arrays.tcl draws them, DUMMY the dummies' net.
# Plates are coloured by the track that their via lands on, dummies grey.
import os
import sys
import tempfile
import klayout.db as db
import klayout.lay as lay
gds, png, width, nets, dummy = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4].split(","), sys.argv[5]
src = db.Layout(); src.read(gds); top = src.top_cell()
dbu = src.dbu
def region(l, d): return db.Region(top.begin_shapes_rec(src.layer(l, d))).merged()
plates, via4, tm1, tv1, m3 = region(67, 0), region(66, 0), region(126, 0), region(125, 0), region(30, 0)
out = db.Layout(); out.dbu = dbu; cell = out.create_cell("view")
palette = [0xd73027, 0xfc8d59, 0xfee090, 0x91bfdb, 0x4575b4, 0x1a9850, 0x762a83, 0xe7298a, 0x66c2a5]
layers = {}
pitch = 1.0 / dbu
for plate in plates.each():
    box = plate.bbox()
    inside = via4 & db.Region(plate)
    vias = [v.bbox().center() for v in inside.each() if abs(v.bbox().center().y - box.center().y) < 0.5 / dbu]
    if not vias:
        net = "BH" if box.width() * dbu < 5 else dummy
    else:
        t = round((vias[0].x - box.center().x) / pitch + (len(nets) - 1) / 2.0)
        net = nets[t]
    near = tv1 & db.Region(box.enlarged(int(1.5 / dbu), int(1.5 / dbu)))
    key = "dummy" if not near.is_empty() else net
    if key not in layers: layers[key] = out.layer(100 + len(layers), 0)
    cell.shapes(layers[key]).insert(plate)
extra = {"tm1": (tm1, 0x202020), "tv1": (tv1, 0x000000), "m3": (m3, 0x606060)}
for name, (reg, _) in extra.items():
    layers[name] = out.layer(200 + len(layers), 0); cell.shapes(layers[name]).insert(reg)
tmp = os.path.join(tempfile.mkdtemp(), "view.gds"); out.write(tmp)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(tmp, True)
view.clear_layers()
colors = {}
for i, n in enumerate(nets): colors[n] = palette[i % len(palette)]
colors["dummy"] = 0xb0b0b0; colors["BH"] = 0x000000
for key, li in layers.items():
    info = out.get_info(li)
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    c = extra[key][1] if key in extra else colors.get(key, 0x000000)
    props.fill_color = c; props.frame_color = c
    props.dither_pattern = 0 if key not in ("tm1",) else 5
    props.width = 0
    view.insert_layer(view.end_layers(), props)
view.max_hier(); view.zoom_fit()
b = out.top_cell().bbox()
view.save_image(png, width, int(width * b.height() / b.width()))
