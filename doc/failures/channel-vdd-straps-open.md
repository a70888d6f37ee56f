# VDD straps of the two rows not joined

The first LVS run of bobra_channel with both rows drawn reported the port VDD open. Its two labels,
on the TopMetal2 strap over the top row and on the one over the bottom row, sat on two nets, and the
top row's pMOS bodies and sources formed a net of their own. DRC passed on that run.

## Cause

Each row's VDD stacks reach only the TopMetal2 strap over that row. The VSS strap over the middle
channel lies between the two VDD straps on TopMetal2, so nothing joined them inside the macro. A
chip's grid would join them, but the macro must be whole on its own.

## Fix

Two TopMetal1 links, in the gaps on both sides of the stage, run under the middle VSS strap from
the bottom VDD strap to the top one, each with a TopVia2 at both ends. The next LVS run matched.
When you add a strap, give each net's straps a path of their own below TopMetal2.
