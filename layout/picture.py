"""doc/korro_core.png: the drawn row, from the built GDS (klayout LayoutView)."""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
COLOURS = {(64, 20): 0x8080ff, (65, 20): 0x00c000, (65, 44): 0x008000, (66, 20): 0xff0000,
           (67, 20): 0xc0a000, (68, 20): 0x0070ff, (69, 20): 0xff40ff, (70, 20): 0x00d0d0,
           (89, 44): 0xff8000, (71, 20): 0x808080}
view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.load_layout(gds, False)
view.max_hier()
ly = view.cellview(0).layout()
for (l, d), col in COLOURS.items():
    p = lay.LayerPropertiesNode()
    p.source = f'{l}/{d}@1'
    p.fill_color = p.frame_color = col
    p.dither_pattern = 1 if (l, d) in ((64, 20), (70, 20), (71, 20)) else 9
    p.width = 1
    view.insert_layer(view.end_layers(), p)
view.zoom_fit()
view.save_image_with_options(png, 1400, 620, 1, 1, 0, db.DBox(), False)
