# Layout picture

import sys
from pathlib import Path

import klayout.lay as lay

# layer, colour, hollow
LAYERS = {
    "NWell": ((31, 0), 0x2E7D32, True),
    "Activ": ((1, 0), 0x66BB6A, False),
    "GatPoly": ((5, 0), 0xD32F2F, False),
    "PolyRes": ((128, 0), 0xFF8A65, False),
    "Metal1": ((8, 0), 0x42A5F5, False),
    "Metal2": ((10, 0), 0xAB47BC, False),
    "Metal3": ((30, 0), 0xFFA726, False),
    "Metal4": ((50, 0), 0x26C6DA, False),
    "MIM": ((36, 0), 0x5D4037, True),
    "TopMetal1": ((126, 0), 0x616161, True),
}


def main():
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (700, 860)
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.clear_layers()

    # draw each layer flat, in one colour
    for name, ((layer, datatype), colour, hollow) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1 if hollow else 0
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # fit the block and write the picture
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"picture: generated {png} from {gds}")


if __name__ == "__main__":
    main()
