"""Single-height row template on CoreSite, and the drawing helpers of the cell generators."""

from collections import defaultdict
from pathlib import Path

import gdsfactory as gf
import ihp
import klayout.db as db

from uguisu import tech

# vertical plan of a single-height cell, in um
PTAP_Y = (-0.15, 0.15)
NWELL_Y = (1.75, 4.17)
NWELL_OVERHANG = 0.24
NMOS_Y = 0.48
PMOS_Y = 2.07
NTAP_Y = (3.63, 3.93)

# gate pads between the NMOS and the PMOS, and the jogs that reach them
NMOS_JOG_Y = (1.29, 1.42)
PMOS_JOG_Y = (1.62, 1.75)
NMOS_PAD_Y = (1.12, 1.42)
PMOS_PAD_Y = (1.62, 1.92)
NMOS_PIN_Y = (0.98, 1.40)
PMOS_PIN_Y = (1.58, 2.00)
PAD_SIZE = 0.30
CONT_SIZE = 0.16
PIN_WIDTH = 0.22

# offsets inside one SG13_dev transistor, from its Activ origin
GATE_X = (0.34, 0.47)
SOURCE_X = (0.07, 0.23)
DRAIN_X = (0.58, 0.74)
FINGER_PITCH = 0.51


class RowCell:
    """A cell drawn in um on the template; shapes are merged per layer when it is finished."""

    def __init__(self, name, sites):
        if sites < 1:
            raise ValueError(f"{name}: a cell needs at least one site, not {sites}")
        self.name = name
        self.width = round(sites * tech.SITE_WIDTH, 3)
        self.height = tech.ROW_HEIGHT
        self.layers = defaultdict(db.Region)
        self.pins = {}
        self._template()

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.layers[layer].insert(db.Box(tech.um(x0), tech.um(y0), tech.um(x1), tech.um(y1)))

    def place(self, kind, x, y, drop=(), **parameters):
        shift = db.Trans(tech.um(x), tech.um(y))
        for layer, region in tech.device(kind, tuple(drop), **parameters).items():
            self.layers[layer].insert(region.transformed(shift))

    def transistor(self, kind, x, y, width, length=0.13):
        self.place(kind, x, y, w=f"{width}u", l=f"{length}u", ng=1)

    def pin(self, name, x0, y0, x1, y1):
        self.box(tech.METAL1, x0, y0, x1, y1)
        self.pins.setdefault(name, []).append((x0, y0, x1, y1))

    def contact(self, cx, cy):
        half = CONT_SIZE / 2
        self.box(tech.CONT, cx - half, cy - half, cx + half, cy + half)

    def source_straps(self, x, pmos_width):
        """Metal1 from the left diffusion column of the NMOS and PMOS at x down to VSS and up to VDD."""
        self.box(tech.METAL1, x + SOURCE_X[0], 0, x + SOURCE_X[1], NMOS_Y)
        self.box(tech.METAL1, x + SOURCE_X[0], PMOS_Y + pmos_width, x + SOURCE_X[1], self.height - tech.RAIL_WIDTH / 2)

    def gate_pad(self, name, gate_x, pad_x, nmos):
        """Poly jog from a gate column at gate_x to a contacted pad centred on pad_x, with its pin."""
        jog = NMOS_JOG_Y if nmos else PMOS_JOG_Y
        pad = NMOS_PAD_Y if nmos else PMOS_PAD_Y
        pin = NMOS_PIN_Y if nmos else PMOS_PIN_Y
        half = PAD_SIZE / 2
        left = min(gate_x + GATE_X[0], pad_x - half)
        right = max(gate_x + GATE_X[1], pad_x + half)
        self.box(tech.GATPOLY, left, jog[0], right, jog[1])
        if nmos:
            self.box(tech.GATPOLY, gate_x + GATE_X[0], NMOS_Y, gate_x + GATE_X[1], jog[1])
        else:
            self.box(tech.GATPOLY, gate_x + GATE_X[0], jog[0], gate_x + GATE_X[1], PMOS_Y)
        self.box(tech.GATPOLY, pad_x - half, pad[0], pad_x + half, pad[1])
        cy = (pad[0] + pad[1]) / 2
        self.contact(pad_x, cy)
        self.pin(name, pad_x - PIN_WIDTH / 2, pin[0], pad_x + PIN_WIDTH / 2, pin[1])

    def _template(self):
        width = self.width
        half_rail = tech.RAIL_WIDTH / 2
        self.pin("VSS", 0, -half_rail, width, half_rail)
        self.pin("VDD", 0, self.height - half_rail, width, self.height + half_rail)
        # one tap a site under each rail, so that the contacts sit at the site centres as in sg13g2_stdcell
        for site in range(round(width / tech.SITE_WIDTH)):
            self.place("ptap1", site * tech.SITE_WIDTH, PTAP_Y[0], w=f"{tech.SITE_WIDTH}u", l=f"{PTAP_Y[1] - PTAP_Y[0]:.2f}u")
        self.box(tech.NWELL, -NWELL_OVERHANG, NWELL_Y[0], width + NWELL_OVERHANG, NWELL_Y[1])

        # ntap1 draws nBuLay, which a row cell can't carry: beside other cells it breaks NBL.a against the
        # nBuLay that the deck derives from merged NWells, and NBL.b between neighbours, so it is left out
        for site in range(round(width / tech.SITE_WIDTH)):
            self.place("ntap1", site * tech.SITE_WIDTH, NTAP_Y[0], drop=[tech.NBULAY],
                       w=f"{tech.SITE_WIDTH}u", l=f"{NTAP_Y[1] - NTAP_Y[0]:.2f}u")
        self.box(tech.PR_BOUNDARY, 0, 0, width, self.height)

    def component(self):
        # the PDK variable of the shell may name another kit, so ihp-gdsfactory is activated here
        ihp.PDK.activate()
        component = gf.Component(self.name)
        for layer, region in sorted(self.layers.items()):
            for polygon in region.merged().each():
                component.add_polygon(polygon.to_dtype(tech.DBU), layer=layer)
        for name, boxes in self.pins.items():
            for x0, y0, x1, y1 in boxes:
                component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=tech.METAL1_PIN)
            x0, y0, x1, y1 = boxes[0]
            component.add_label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=tech.METAL1_TEXT)
        return component

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.component().write_gds(path, with_metadata=False)
        return path
