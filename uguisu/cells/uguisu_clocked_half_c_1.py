"""Clocked Half-C-element: P(A) and P(CLK_N) in series pull Y up, N(CLK) and N(B) pull it down."""

from uguisu.cells import template as t

NAME = "uguisu_clocked_half_c_1"
SITES = 6
ACTIV_X = 0.70
LEFT_PAD_X = 0.48
RIGHT_PAD_X = 2.40


def build():
    cell = t.RowCell(NAME, SITES)
    x = ACTIV_X
    clock_x = x + t.FINGER_PITCH

    # series stacks on shared diffusion, clock devices next to Y
    cell.transistor("nmos", x, t.NMOS_Y, 0.74)
    cell.transistor("nmos", clock_x, t.NMOS_Y, 0.74)
    cell.transistor("pmos", x, t.PMOS_Y, 1.12)
    cell.transistor("pmos", clock_x, t.PMOS_Y, 1.12)

    # outer sources to the rails
    cell.source_straps(x, 1.12)

    # data gates on the left, clock gates on the right
    cell.gate_pad("B", x, LEFT_PAD_X, nmos=True)
    cell.gate_pad("A", x, LEFT_PAD_X, nmos=False)
    cell.gate_pad("CLK", clock_x, RIGHT_PAD_X, nmos=True)
    cell.gate_pad("CLK_N", clock_x, RIGHT_PAD_X, nmos=False)

    # output joins both clock-device drains
    cell.pin("Y", clock_x + t.DRAIN_X[0], t.NMOS_Y, clock_x + t.DRAIN_X[1], t.PMOS_Y + 1.12)
    return cell
