# ----------------------------------------------------------------------------
# picture.py  PNG of a GDS with chosen layers
# ----------------------------------------------------------------------------

import os

import klayout.lay as lay


def save(gds, png, layers, size, texts=True, frames=()):
    """Draw layers ((number, datatype), name, colour) of gds into png at size in pixels.

    frames lists metal numbers whose pin shapes (datatype 25) are outlined in black.
    """
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), name, colour in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for metal in frames:
        props = lay.LayerPropertiesNode()
        props.source = f"{metal}/25@1"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, *size)
    print(f"wrote {os.path.normpath(png)} ({os.path.getsize(png)} bytes)")
