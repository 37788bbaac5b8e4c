# Small PNG of a GDS for the README: python layout/png.py IN.gds OUT.png [width_px] [LYP].
import sys

import klayout.lay as lay

src, dst = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
view = lay.LayoutView()
view.load_layout(src, True)
lyp = sys.argv[4] if len(sys.argv) > 4 else None
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(1, int(width * box.height() / box.width()))
view.save_image(dst, width, height)
print(f"png: {dst} {width}x{height}")
