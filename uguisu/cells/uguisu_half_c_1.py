"""Half-C-element: P(A) pulls Y up, N(B) pulls Y down."""

from uguisu.cells import template as t

NAME = "uguisu_half_c_1"
SITES = 4
ACTIV_X = 0.70
PAD_X = 0.48


def build():
    cell = t.RowCell(NAME, SITES)
    x = ACTIV_X

    # transistors, source left and drain right
    cell.transistor("nmos", x, t.NMOS_Y, 0.74)
    cell.transistor("pmos", x, t.PMOS_Y, 1.12)

    # sources to the rails
    cell.source_straps(x, 1.12)

    # gate pads on the left
    cell.gate_pad("B", x, PAD_X, nmos=True)
    cell.gate_pad("A", x, PAD_X, nmos=False)

    # the PMOS implant runs past the right side, where a neighbour's pSD would otherwise leave a gap under pSD.b
    cell.box(t.tech.PSD, x + 0.81, t.PMOS_Y - 0.30, cell.width + 0.07, t.PMOS_Y + 1.12 + 0.30)

    # output joins both drains
    cell.pin("Y", x + t.DRAIN_X[0], t.NMOS_Y, x + t.DRAIN_X[1] + 0.08, t.PMOS_Y + 1.12)
    return cell
