# Changes to the architecture's block table

The architecture's ports and levels are the interface between blocks. Where the
implementation departs from the architecture's section "Blocks", the change and
its reason stand here.

| block | architecture | implementation | why |
|---|---|---|---|
| `ota` | `inp inn outp outn foldp foldn ctrl vbp vbpc vbnc vbn vdd vss` | `inp inn outp outn foldp foldn ctrl vbcm vbp vbpc vbnc vbn vdd vss` | The geometric program sizes the PMOS load sources at 150.66 um x 3.94 um a side (long L for the gain). With all of that gate on `ctrl` (~3.4 pF a side), the CMFB's capacitors were divided down 15-70x and the common-mode loop fell to ~0.3 MHz: the outputs stayed at the rail for ~20 periods after start-up. 25 of the 31 fingers now sit on `vbcm` (the nominal level of `ctrl`, which the bias block already made for the CMFB) and 6 on `ctrl`. |
| `th_core` | wiring estimates of the core in `top/wireloads.spice` | the x and a nets' estimates are lines of `blocks/th_core.spice` | the x and a nets are internal to th_core; a netlist above it cannot reach them by port. They go with th_core's schematic when its extraction replaces it. |
| `th_core` | — | 0 V test points `VTPP`, `VTPN` (OTA inputs) and `VTPC` (ctrl at the OTA) | the loop and cmloop benches inject Tian's probe through them; in use they carry the circuit's own currents and change nothing. |
| `cmfb` | switches follow R3 | the hold-phase switch between Cr and ctrl is `cmfb_refsw`, a booster referenced to vbcm | a bootsw takes its boost charge from its driven side; with ctrl as that side it pulled the floating ctrl node 0.48 V off balance. |

The GP report's own ngspice checks (`docs/gp-report.md`) simulate the OTA as
the geometric program sized it, with each load source whole on one gate; in
`blocks/ota.spice` the same width, length and fingers are split between vbcm
and ctrl (above). The split changes no differential figure at DC; the
`ota_dc` bench runs `blocks/ota.spice` itself.
