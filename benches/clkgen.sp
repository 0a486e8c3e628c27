clkgen bench: phase timing and supply current

* supply and clock through 50 ohm, 1 ns edges
Vdd vdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 10n 1n 1n 99n 200n)
Rclk clks clk 50

.include blocks/clkgen.spice
X1 clk p1 p1b p1e p2 p2b vdd 0 clkgen

* phase loads as in the macro
Cp1 p1 0 100f
Cp1b p1b 0 60f
Cp2 p2 0 100f
Cp2b p2b 0 60f
Cp1e p1e 0 40f

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) i(vdd)
tran 5p 420n

* edges of the second period at half supply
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

* delays and gaps
let delay_ns = (tp2r - tclkf)*1e9
let gap_ns = (tp2r - tp1f)*1e9
let lead_ns = (tp1f - tp1ef)*1e9
let gap2_ns = (tp1er - tp2f)*1e9
let gap2p1_ns = (tp1r - tp2f)*1e9
let min_gap_ns = gap_ns
if gap2_ns < min_gap_ns
  let min_gap_ns = gap2_ns
end

* true and complement skew at the hold edge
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
