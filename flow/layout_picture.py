# flow/layout_picture.py -- a picture of a cell's layout for the datasheet (KLayout batch mode).
# usage: klayout -zz -r flow/layout_picture.py -rd gds=<cell.gds> -rd lyp=<kit .lyp> -rd w=<px> -rd h=<px> -rd out=<file.ppm>
# Writes a binary PPM (P6, RGB) that flow/pdf.tcl embeds; the kit's layer colours, white background.
import klayout.lay as lay

v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.set_config("text-visible", "true")
v.load_layout(gds, 0)
v.load_layer_props(lyp)
v.max_hier()
v.zoom_fit()
pb = v.get_pixels_with_options(int(w), int(h), 0, 1, 0.0)
W, H = pb.width(), pb.height()
data = bytearray()
for y in range(H):
    for x in range(W):
        p = pb.pixel(x, y)
        data += bytes(((p >> 16) & 255, (p >> 8) & 255, p & 255))
with open(out, "wb") as f:
    f.write(b"P6\n%d %d\n255\n" % (W, H))
    f.write(data)
print("PICTURE %s %d x %d" % (out, W, H))
