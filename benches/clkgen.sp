clkgen bench: phase timing and supply current of the clock generator
* Plain deck for signoff (cell clkgen); {vdd} is set per corner.
* clk: 5 MHz, 50 %, 0-vdd, 1 ns edges, through 50 ohm as a pin of the macro is
* driven (D9); high = track. Measured in the second period, at the clk pin:
* clk falls at ~310 ns, rises at ~410 ns.
* Loads: the estimate stated in the clock generator's netlist (p1, p2 100 fF;
* p1b, p2b 60 fF; p1e 40 fF).
* Figures, each at 50 % of vdd:
*   delay_ns    clk falling -> p2 rising
*   gap_ns      p1 falling -> p2 rising
*   lead_ns     p1e falling -> p1 falling
*   gap2_ns     p2 falling -> the first track phase rising (p1e, which leads p1)
*   gap2p1_ns   p2 falling -> p1 rising
*   min_gap_ns  the smaller of gap_ns and gap2_ns
*   skew_ps     worst true/complement misalignment at the hold edge
*   idd_ua      supply current averaged over the whole second period

Vdd vdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 10n 1n 1n 99n 200n)
Rclk clks clk 50
.include blocks/clkgen.spice
X1 clk p1 p1b p1e p2 p2b vdd 0 clkgen
Cp1 p1 0 100f
Cp1b p1b 0 60f
Cp2 p2 0 100f
Cp2b p2b 0 60f
Cp1e p1e 0 40f

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) i(vdd)
tran 5p 420n
let h = v(vdd)[0]/2
meas tran tclkf when v(clk)=$&h fall=2
meas tran tp2r when v(p2)=$&h rise=2
meas tran tp2f when v(p2)=$&h fall=3
meas tran tp1f when v(p1)=$&h fall=2
meas tran tp1r when v(p1)=$&h rise=3
meas tran tp1ef when v(p1e)=$&h fall=2
meas tran tp1er when v(p1e)=$&h rise=3
meas tran tp1br when v(p1b)=$&h rise=2
meas tran tp2bf when v(p2b)=$&h fall=2
meas tran iavg avg i(vdd) from=210n to=410n
let delay_ns = (tp2r - tclkf)*1e9
let gap_ns = (tp2r - tp1f)*1e9
let lead_ns = (tp1f - tp1ef)*1e9
let gap2_ns = (tp1er - tp2f)*1e9
let gap2p1_ns = (tp1r - tp2f)*1e9
let min_gap_ns = gap_ns
if gap2_ns < min_gap_ns
  let min_gap_ns = gap2_ns
end
let sk1 = abs(tp1br - tp1f)
let sk3 = abs(tp2bf - tp2r)
let skew_ps = sk1
if sk3 > skew_ps
  let skew_ps = sk3
end
let skew_ps = skew_ps*1e12
let idd_ua = -iavg*1e6
echo "delay_ns = $&delay_ns"
echo "gap_ns = $&gap_ns"
echo "lead_ns = $&lead_ns"
echo "gap2_ns = $&gap2_ns"
echo "gap2p1_ns = $&gap2p1_ns"
echo "min_gap_ns = $&min_gap_ns"
echo "skew_ps = $&skew_ps"
echo "idd_ua = $&idd_ua"
.endc
.end
