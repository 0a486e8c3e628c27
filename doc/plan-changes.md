# Changes to the architecture's block table

The architecture's ports and levels are the interface between blocks. Where the
implementation departs from the architecture's section "Blocks", the change and
its reason are given here.

| block | architecture | implementation | reason |
|---|---|---|---|
| `ota` | `inp inn outp outn foldp foldn ctrl vbp vbpc vbnc vbn vdd vss` | `inp inn outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdd vss` | The load sources are split: 14 of their 21 fingers sit on `ctrl`, 7 on `vbcm`. The whole gate on `ctrl` would divide the CMFB's capacitors and slow the common-mode loop, while too small a share leaves the common mode tens of mV off for 1 % of current imbalance. |
| `th_core` | `... p1 p1b p1e p1eb p2 p2b ...`, loop breaks inside | `vinp vinn outp outn xp xn xop xon ctrl ctrlo foldp foldn p1 p1b p1e p2 p2b vcmi vcmo vbcm vbp vbpc vbnc vbn vdd vss` | The loop-break points are port pairs (`xp`/`xop`, `xn`/`xon`, `ctrl`/`ctrlo`), joined in `top/clear_hold.spice`, so the drawn cell holds no ideal element. `p1eb` was unused and is gone. |
| `top/clear_hold.spice` | one subcircuit | `clear_hold_open` (the macro with its loops open at the break ports) and `clear_hold`, which joins them | The loop benches instantiate `clear_hold_open` and put their injection sources between the port pairs. |
| `clkgen` | `clk p1 p1b p1e p1eb p2 p2b vdd vss` | `clk p1 p1b p1e p2 p2b vdd vss` | Nothing used `p1eb`. |
| `cmfb` | Cr charged in p1 and shared in p2 | two refresh capacitors a side, one charged while the other is shared, in each phase | The output common mode is held in track as well as in hold. The outputs are shorted together in track instead of being reset to `vcmo`: a reset to `vcmo` fed the OTA's common-mode current into the reference divider and dragged `vcmo` to 1.7 V after start-up. |
| `bias` | `vcmi` = 0.28 vdd | `vcmi` = 0.22 vdd; the tail's replica has its drain one input-pair replica above `vcmi` | The tail keeps its headroom at ss_cold, and the replica copies the tail at the tail's own Vsd. |
| `th_core` extraction | signoff's extraction | signoff's extraction with each transistor's fingers joined (`layout/merge.py`) | Magic writes every finger as a device; joined, the benches run faster on the same circuit. |
| `bias` | `vcmo`, `vcmi` from one res_high_po divider | `vcmr` = vdd/2 from an unloaded divider, `vcmo` driven from it by a two-stage buffer (unity-gain follower, Miller compensated) with its own decoupling, and `vcmi` = 11/25 `vcmo` = 0.22 vdd from a divider on `vcmo` | The boost charge of the CMFB's switches, drawn from `vcmo` through the divider's Thevenin resistance, held `vcmo` 9 to 14 mV below vdd/2 in the running macro. The buffer holds it within about 2 mV. The buffer's loop is broken for its bench at a 0 V source inside the block (`VFB`), which must become a port pair when the block is drawn. |
| `cmfb` | small switches alike | the output-side switches (XS3, XS7) at wsw = 10, the `vcmo`-side ones (XS1, XS5) at wsw = 1 | At wsw = 1 the layout's wiring on the boosted nodes took about a third of the boost, and the output-side switches lost threshold at the top of the swing at ss_cold. |
