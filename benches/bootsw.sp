* bootsw: switch unit bench

* bootsw is not a listed cell, so the deck includes its file
.include blocks/bootsw.spice
.include blocks/cmfb.spice

* switch sizes as in th_core and the CMFB
.param wsw_in=12 wsw_fl=12 wsw_rs=12 wsw_cm=1

* ph on from 100 to 200 ns, the boost capacitor charging before
Vdd vdd 0 {vdd}
Vph ph 0 PWL(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0)
Vphb phb 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd})

* Ron of the input switch, vin 0.6 to 1.2 V, vout held 10 mV below vin
.param dv=0.01
Vi1 i1 0 0.6
Vo1 o1 0 {0.6-dv}
X1 i1 o1 ph phb vdd 0 bootsw wsw={wsw_in}
Vi2 i2 0 0.7
Vo2 o2 0 {0.7-dv}
X2 i2 o2 ph phb vdd 0 bootsw wsw={wsw_in}
Vi3 i3 0 0.8
Vo3 o3 0 {0.8-dv}
X3 i3 o3 ph phb vdd 0 bootsw wsw={wsw_in}
Vi4 i4 0 0.9
Vo4 o4 0 {0.9-dv}
X4 i4 o4 ph phb vdd 0 bootsw wsw={wsw_in}
Vi5 i5 0 1.0
Vo5 o5 0 {1.0-dv}
X5 i5 o5 ph phb vdd 0 bootsw wsw={wsw_in}
Vi6 i6 0 1.1
Vo6 o6 0 {1.1-dv}
X6 i6 o6 ph phb vdd 0 bootsw wsw={wsw_in}
Vi7 i7 0 1.2
Vo7 o7 0 {1.2-dv}
X7 i7 o7 ph phb vdd 0 bootsw wsw={wsw_in}
* Ron of the flip switch at 0.6 and 1.2 V, of the reset and CMFB switches at 0.9 V
Vfa fa 0 0.6
Vfao fao 0 {0.6-dv}
XFA fa fao ph phb vdd 0 bootsw wsw={wsw_fl}
Vfb fb 0 1.2
Vfbo fbo 0 {1.2-dv}
XFB fb fbo ph phb vdd 0 bootsw wsw={wsw_fl}
Vra ra 0 0.9
Vrao rao 0 {0.9-dv}
XRA ra rao ph phb vdd 0 bootsw wsw={wsw_rs}
Vca ca 0 0.9
Vcao cao 0 {0.9-dv}
XCA ca cao ph phb vdd 0 bootsw wsw={wsw_cm}

* charge cases: vin through 50 ohm, vout on 1 pF returned to the same level
* The meter vm carries all the current that the switch takes from vin.
Vqa6 qa6s 0 0.6
Rqa6 qa6s qa6n 50
Vma6 qa6n qa6i 0
XQA6 qa6i qa6o ph phb vdd 0 bootsw wsw={wsw_in}
Cqa6 qa6o 0 1p
Rqao6 qa6o qa6s 100k
Vqa9 qa9s 0 0.9
Rqa9 qa9s qa9n 50
Vma9 qa9n qa9i 0
XQA9 qa9i qa9o ph phb vdd 0 bootsw wsw={wsw_in}
Cqa9 qa9o 0 1p
Rqao9 qa9o qa9s 100k
Vqa12 qa12s 0 1.2
Rqa12 qa12s qa12n 50
Vma12 qa12n qa12i 0
XQA12 qa12i qa12o ph phb vdd 0 bootsw wsw={wsw_in}
Cqa12 qa12o 0 1p
Rqao12 qa12o qa12s 100k
* charge cases: vin on a 2 pF node
Vqb6 qb6s 0 0.6
Rqb6 qb6s qb6n 10k
Cqb6 qb6n 0 2p
Vmb6 qb6n qb6i 0
XQB6 qb6i qb6o ph phb vdd 0 bootsw wsw={wsw_in}
Cqbo6 qb6o 0 1p
Rqbo6 qb6o qb6s 100k
Vqb12 qb12s 0 1.2
Rqb12 qb12s qb12n 10k
Cqb12 qb12n 0 2p
Vmb12 qb12n qb12i 0
XQB12 qb12i qb12o ph phb vdd 0 bootsw wsw={wsw_in}
Cqbo12 qb12o 0 1p
Rqbo12 qb12o qb12s 100k

* stress instances
* xs: input switch tracking a 2.5 MHz sine, 0.6 to 1.2 V, through 50 ohm, onto 1 pF
Vs sg 0 SIN(0.9 0.3 2.5meg 0 0 0)
Rs sg s_in 50
XS s_in s_out ph phb vdd 0 bootsw wsw={wsw_in}
Cs s_out 0 1p
* xq: samples 1.2 V onto 1 pF, then its input drops to 0.6 V
Vq q_in 0 PWL(0 1.2 205n 1.2 206n 0.6)
XQ q_in q_out ph phb vdd 0 bootsw wsw={wsw_in}
Cq q_out 0 1p
* the previous held level: a full-scale step, 0.6 -> 1.2 V
.ic v(q_out)=0.6
* xf: flip switch, driven side at 1.2 V, closing onto a 2 pF load at vcmo (0.9 V)
Vf f_in 0 1.2
XF f_in f_out ph phb vdd 0 bootsw wsw={wsw_fl}
Cf f_out 0 2p
Rf f_out fl 100k
Vfl fl 0 0.9

* small switches closing onto 0.25 pF, xsu's 0.3 V below its input, xsd's above
Vsu su_s 0 1.2
Rsu su_s su_n 50
Vmsu su_n su_i 0
XSU su_i su_o ph phb vdd 0 bootsw wsw={wsw_cm}
Csu su_o 0 0.25p
Vsd sd_s 0 0.6
Rsd sd_s sd_n 50
Vmsd sd_n sd_i 0
XSD sd_i sd_o ph phb vdd 0 bootsw wsw={wsw_cm}
Csd sd_o 0 0.25p
.ic v(su_o)=0.9 v(sd_o)=0.9

* each device's largest terminal-pair voltage over xs, xq and xf
Bmsw st_msw 0 V=max(max(max(max(abs(v(xs.g)-v(s_out)),abs(v(xs.g)-v(s_in))),abs(v(s_in)-v(s_out))),
+ max(max(abs(v(xq.g)-v(q_out)),abs(v(xq.g)-v(q_in))),abs(v(q_in)-v(q_out)))),
+ max(max(abs(v(xf.g)-v(f_out)),abs(v(xf.g)-v(f_in))),abs(v(f_in)-v(f_out))))
Bmch st_mch 0 V=max(max(max(max(abs(v(xs.g)-v(vdd)),abs(v(xs.g)-v(xs.t))),abs(v(xs.t)-v(vdd))),
+ max(max(abs(v(xq.g)-v(vdd)),abs(v(xq.g)-v(xq.t))),abs(v(xq.t)-v(vdd)))),
+ max(max(abs(v(xf.g)-v(vdd)),abs(v(xf.g)-v(xf.t))),abs(v(xf.t)-v(vdd))))
Bmbd st_mbd 0 V=max(max(max(max(abs(v(phb)-0),abs(v(phb)-v(xs.bt))),abs(v(xs.bt)-0)),
+ max(max(abs(v(phb)-0),abs(v(phb)-v(xq.bt))),abs(v(xq.bt)-0))),
+ max(max(abs(v(phb)-0),abs(v(phb)-v(xf.bt))),abs(v(xf.bt)-0)))
Bmin st_min 0 V=max(max(max(max(abs(v(xs.g)-v(s_in)),abs(v(xs.g)-v(xs.m))),abs(v(s_in)-v(xs.m))),
+ max(max(abs(v(xq.g)-v(q_in)),abs(v(xq.g)-v(xq.m))),abs(v(q_in)-v(xq.m)))),
+ max(max(abs(v(xf.g)-v(f_in)),abs(v(xf.g)-v(xf.m))),abs(v(f_in)-v(xf.m))))
Bmpg st_mpg 0 V=max(max(max(max(abs(v(xs.gp)-v(xs.t)),abs(v(xs.gp)-v(xs.g))),abs(v(xs.g)-v(xs.t))),
+ max(max(abs(v(xq.gp)-v(xq.t)),abs(v(xq.gp)-v(xq.g))),abs(v(xq.g)-v(xq.t)))),
+ max(max(abs(v(xf.gp)-v(xf.t)),abs(v(xf.gp)-v(xf.g))),abs(v(xf.g)-v(xf.t))))
Bmgu st_mgu 0 V=max(max(max(max(abs(v(ph)-v(vdd)),abs(v(ph)-v(xs.gp))),abs(v(xs.gp)-v(vdd))),
+ max(max(abs(v(ph)-v(vdd)),abs(v(ph)-v(xq.gp))),abs(v(xq.gp)-v(vdd)))),
+ max(max(abs(v(ph)-v(vdd)),abs(v(ph)-v(xf.gp))),abs(v(xf.gp)-v(vdd))))
Bmgk st_mgk 0 V=max(max(max(max(abs(v(ph)-v(xs.bt)),abs(v(ph)-v(xs.gp))),abs(v(xs.gp)-v(xs.bt))),
+ max(max(abs(v(ph)-v(xq.bt)),abs(v(ph)-v(xq.gp))),abs(v(xq.gp)-v(xq.bt)))),
+ max(max(abs(v(ph)-v(xf.bt)),abs(v(ph)-v(xf.gp))),abs(v(xf.gp)-v(xf.bt))))
Bmgf st_mgf 0 V=max(max(max(max(abs(v(xs.g)-v(xs.bt)),abs(v(xs.g)-v(xs.gp))),abs(v(xs.gp)-v(xs.bt))),
+ max(max(abs(v(xq.g)-v(xq.bt)),abs(v(xq.g)-v(xq.gp))),abs(v(xq.gp)-v(xq.bt)))),
+ max(max(abs(v(xf.g)-v(xf.bt)),abs(v(xf.g)-v(xf.gp))),abs(v(xf.gp)-v(xf.bt))))
Bmtn st_mtn 0 V=max(max(max(max(abs(v(ph)-v(xs.bt)),abs(v(ph)-v(xs.m))),abs(v(xs.bt)-v(xs.m))),
+ max(max(abs(v(ph)-v(xq.bt)),abs(v(ph)-v(xq.m))),abs(v(xq.bt)-v(xq.m)))),
+ max(max(abs(v(ph)-v(xf.bt)),abs(v(ph)-v(xf.m))),abs(v(xf.bt)-v(xf.m))))
Bmtp st_mtp 0 V=max(max(max(max(abs(v(phb)-v(xs.bt)),abs(v(phb)-v(xs.m))),abs(v(xs.bt)-v(xs.m))),
+ max(max(abs(v(phb)-v(xq.bt)),abs(v(phb)-v(xq.m))),abs(v(xq.bt)-v(xq.m)))),
+ max(max(abs(v(phb)-v(xf.bt)),abs(v(phb)-v(xf.m))),abs(v(xf.bt)-v(xf.m))))
Bmgc st_mgc 0 V=max(max(max(max(abs(v(vdd)-v(xs.gd)),abs(v(vdd)-v(xs.g))),abs(v(xs.g)-v(xs.gd))),
+ max(max(abs(v(vdd)-v(xq.gd)),abs(v(vdd)-v(xq.g))),abs(v(xq.g)-v(xq.gd)))),
+ max(max(abs(v(vdd)-v(xf.gd)),abs(v(vdd)-v(xf.g))),abs(v(xf.g)-v(xf.gd))))
Bmgp st_mgp 0 V=max(max(max(max(abs(v(xs.dn)-v(vdd)),abs(v(xs.dn)-v(xs.gd))),abs(v(xs.gd)-v(vdd))),
+ max(max(abs(v(xq.dn)-v(vdd)),abs(v(xq.dn)-v(xq.gd))),abs(v(xq.gd)-v(vdd)))),
+ max(max(abs(v(xf.dn)-v(vdd)),abs(v(xf.dn)-v(xf.gd))),abs(v(xf.gd)-v(vdd))))
Bmdp st_mdp 0 V=max(max(max(max(abs(v(ph)-v(vdd)),abs(v(ph)-v(xs.dn))),abs(v(xs.dn)-v(vdd))),
+ max(abs(v(ph)-v(xq.dn)),abs(v(xq.dn)-v(vdd)))),
+ max(abs(v(ph)-v(xf.dn)),abs(v(xf.dn)-v(vdd))))
Bmdn st_mdn 0 V=max(max(max(max(abs(v(ph)-0),abs(v(ph)-v(xs.dn))),abs(v(xs.dn)-0)),
+ max(abs(v(ph)-v(xq.dn)),abs(v(xq.dn)-0))),
+ max(abs(v(ph)-v(xf.dn)),abs(v(xf.dn)-0)))
Bmgd st_mgd 0 V=max(max(max(max(abs(v(xs.dn)-0),abs(v(xs.dn)-v(xs.gd))),abs(v(xs.gd)-0)),
+ max(max(abs(v(xq.dn)-0),abs(v(xq.dn)-v(xq.gd))),abs(v(xq.gd)-0))),
+ max(max(abs(v(xf.dn)-0),abs(v(xf.dn)-v(xf.gd))),abs(v(xf.gd)-0)))

* small switches, each device over xsu and xsd
Bsmsw ss_msw 0 V=max(max(max(abs(v(xsu.g)-v(su_o)),abs(v(xsu.g)-v(su_i))),abs(v(su_i)-v(su_o))),
+ max(max(abs(v(xsd.g)-v(sd_o)),abs(v(xsd.g)-v(sd_i))),abs(v(sd_i)-v(sd_o))))
Bsmch ss_mch 0 V=max(max(max(abs(v(xsu.g)-v(vdd)),abs(v(xsu.g)-v(xsu.t))),abs(v(xsu.t)-v(vdd))),
+ max(max(abs(v(xsd.g)-v(vdd)),abs(v(xsd.g)-v(xsd.t))),abs(v(xsd.t)-v(vdd))))
Bsmbd ss_mbd 0 V=max(max(max(abs(v(phb)-0),abs(v(phb)-v(xsu.bt))),abs(v(xsu.bt)-0)),
+ max(max(abs(v(phb)-0),abs(v(phb)-v(xsd.bt))),abs(v(xsd.bt)-0)))
Bsmin ss_min 0 V=max(max(max(abs(v(xsu.g)-v(xsu.m)),abs(v(xsu.g)-v(su_i))),abs(v(su_i)-v(xsu.m))),
+ max(max(abs(v(xsd.g)-v(xsd.m)),abs(v(xsd.g)-v(sd_i))),abs(v(sd_i)-v(xsd.m))))
Bsmtn ss_mtn 0 V=max(max(max(abs(v(ph)-v(xsu.bt)),abs(v(ph)-v(xsu.m))),abs(v(xsu.m)-v(xsu.bt))),
+ max(max(abs(v(ph)-v(xsd.bt)),abs(v(ph)-v(xsd.m))),abs(v(xsd.m)-v(xsd.bt))))
Bsmtp ss_mtp 0 V=max(max(max(abs(v(phb)-v(xsu.bt)),abs(v(phb)-v(xsu.m))),abs(v(xsu.m)-v(xsu.bt))),
+ max(max(abs(v(phb)-v(xsd.bt)),abs(v(phb)-v(xsd.m))),abs(v(xsd.m)-v(xsd.bt))))
Bsmpg ss_mpg 0 V=max(max(max(abs(v(xsu.gp)-v(xsu.t)),abs(v(xsu.gp)-v(xsu.g))),abs(v(xsu.g)-v(xsu.t))),
+ max(max(abs(v(xsd.gp)-v(xsd.t)),abs(v(xsd.gp)-v(xsd.g))),abs(v(xsd.g)-v(xsd.t))))
Bsmgu ss_mgu 0 V=max(max(max(abs(v(ph)-v(vdd)),abs(v(ph)-v(xsu.gp))),abs(v(xsu.gp)-v(vdd))),
+ max(max(abs(v(ph)-v(vdd)),abs(v(ph)-v(xsd.gp))),abs(v(xsd.gp)-v(vdd))))
Bsmgk ss_mgk 0 V=max(max(max(abs(v(ph)-v(xsu.bt)),abs(v(ph)-v(xsu.gp))),abs(v(xsu.gp)-v(xsu.bt))),
+ max(max(abs(v(ph)-v(xsd.bt)),abs(v(ph)-v(xsd.gp))),abs(v(xsd.gp)-v(xsd.bt))))
Bsmgf ss_mgf 0 V=max(max(max(abs(v(xsu.g)-v(xsu.bt)),abs(v(xsu.g)-v(xsu.gp))),abs(v(xsu.gp)-v(xsu.bt))),
+ max(max(abs(v(xsd.g)-v(xsd.bt)),abs(v(xsd.g)-v(xsd.gp))),abs(v(xsd.gp)-v(xsd.bt))))
Bsmgc ss_mgc 0 V=max(max(max(abs(v(vdd)-v(xsu.gd)),abs(v(vdd)-v(xsu.g))),abs(v(xsu.g)-v(xsu.gd))),
+ max(max(abs(v(vdd)-v(xsd.gd)),abs(v(vdd)-v(xsd.g))),abs(v(xsd.g)-v(xsd.gd))))
Bsmgd ss_mgd 0 V=max(max(max(abs(v(xsu.dn)-0),abs(v(xsu.dn)-v(xsu.gd))),abs(v(xsu.gd)-0)),
+ max(max(abs(v(xsd.dn)-0),abs(v(xsd.dn)-v(xsd.gd))),abs(v(xsd.gd)-0)))
Bsmdp ss_mdp 0 V=max(max(max(abs(v(ph)-v(vdd)),abs(v(ph)-v(xsu.dn))),abs(v(xsu.dn)-v(vdd))),
+ max(max(abs(v(ph)-v(vdd)),abs(v(ph)-v(xsd.dn))),abs(v(xsd.dn)-v(vdd))))
Bsmdn ss_mdn 0 V=max(max(max(abs(v(ph)-0),abs(v(ph)-v(xsu.dn))),abs(v(xsu.dn)-0)),
+ max(max(abs(v(ph)-0),abs(v(ph)-v(xsd.dn))),abs(v(xsd.dn)-0)))
Bsmgp ss_mgp 0 V=max(max(max(abs(v(xsu.dn)-v(vdd)),abs(v(xsu.dn)-v(xsu.gd))),abs(v(xsu.gd)-v(vdd))),
+ max(max(abs(v(xsd.dn)-v(vdd)),abs(v(xsd.dn)-v(xsd.gd))),abs(v(xsd.gd)-v(vdd))))

.control
set num_threads=1
tran 0.02n 400n

* Ron at 190 ns
meas tran i_1 find i(vo1) at=190n
meas tran i_2 find i(vo2) at=190n
meas tran i_3 find i(vo3) at=190n
meas tran i_4 find i(vo4) at=190n
meas tran i_5 find i(vo5) at=190n
meas tran i_6 find i(vo6) at=190n
meas tran i_7 find i(vo7) at=190n
meas tran i_fa find i(vfao) at=190n
meas tran i_fb find i(vfbo) at=190n
meas tran i_ra find i(vrao) at=190n
meas tran i_ca find i(vcao) at=190n
let ron = vector(7)
let ron[0] = 0.01/abs(i_1)
let ron[1] = 0.01/abs(i_2)
let ron[2] = 0.01/abs(i_3)
let ron[3] = 0.01/abs(i_4)
let ron[4] = 0.01/abs(i_5)
let ron[5] = 0.01/abs(i_6)
let ron[6] = 0.01/abs(i_7)
print ron
let ron_in_0v6 = ron[0]
let ron_in_0v9 = ron[3]
let ron_in_1v2 = ron[6]
let ron_in_max = vecmax(ron)
let ron_in_min = vecmin(ron)
let ron_in_spread = ron_in_max - ron_in_min
let ron_flip_0v6 = 0.01/abs(i_fa)
let ron_flip_1v2 = 0.01/abs(i_fb)
let ron_reset = 0.01/abs(i_ra)
let ron_cmfb = 0.01/abs(i_ca)
echo "ron_in_0v6_ohm = $&ron_in_0v6"
echo "ron_in_0v9_ohm = $&ron_in_0v9"
echo "ron_in_1v2_ohm = $&ron_in_1v2"
echo "ron_in_max_ohm = $&ron_in_max"
echo "ron_in_spread_ohm = $&ron_in_spread"
echo "ron_flip_0v6_ohm = $&ron_flip_0v6"
echo "ron_flip_1v2_ohm = $&ron_flip_1v2"
echo "ron_reset_ohm = $&ron_reset"
echo "ron_cmfb_ohm = $&ron_cmfb"

* gate overdrive: Vgs of the main switch at 0.6 and 1.2 V in
let vg1 = v(x1.g)-v(i1)
let vg7 = v(x7.g)-v(i7)
meas tran vgs_0v6 find vg1 at=190n
meas tran vgs_1v2 find vg7 at=190n

* worst stress per device over the whole transient
meas tran stress_msw_v max v(st_msw)
meas tran stress_mch_v max v(st_mch)
meas tran stress_mbd_v max v(st_mbd)
meas tran stress_min_v max v(st_min)
meas tran stress_mpg_v max v(st_mpg)
meas tran stress_mgu_v max v(st_mgu)
meas tran stress_mgk_v max v(st_mgk)
meas tran stress_mgf_v max v(st_mgf)
meas tran stress_mgd_v max v(st_mgd)
meas tran stress_mtn_v max v(st_mtn)
meas tran stress_mtp_v max v(st_mtp)
meas tran stress_mgc_v max v(st_mgc)
meas tran stress_mgp_v max v(st_mgp)
meas tran stress_mdp_v max v(st_mdp)
meas tran stress_mdn_v max v(st_mdn)
let smax = stress_msw_v
if stress_mch_v > smax
  let smax = stress_mch_v
end
if stress_mbd_v > smax
  let smax = stress_mbd_v
end
if stress_min_v > smax
  let smax = stress_min_v
end
if stress_mpg_v > smax
  let smax = stress_mpg_v
end
if stress_mgu_v > smax
  let smax = stress_mgu_v
end
if stress_mgk_v > smax
  let smax = stress_mgk_v
end
if stress_mgf_v > smax
  let smax = stress_mgf_v
end
if stress_mgd_v > smax
  let smax = stress_mgd_v
end
if stress_mtp_v > smax
  let smax = stress_mtp_v
end
if stress_mtn_v > smax
  let smax = stress_mtn_v
end
if stress_mgc_v > smax
  let smax = stress_mgc_v
end
if stress_mgp_v > smax
  let smax = stress_mgp_v
end
if stress_mdp_v > smax
  let smax = stress_mdp_v
end
if stress_mdn_v > smax
  let smax = stress_mdn_v
end
let smargin = smax - v(vdd)[0]
echo "stress_max_v = $&smax"
echo "stress_over_vdd_v = $&smargin"

* worst stress of the small switches
meas tran stress_small_msw_v max v(ss_msw)
meas tran stress_small_mch_v max v(ss_mch)
meas tran stress_small_mbd_v max v(ss_mbd)
meas tran stress_small_min_v max v(ss_min)
meas tran stress_small_mtn_v max v(ss_mtn)
meas tran stress_small_mtp_v max v(ss_mtp)
meas tran stress_small_mpg_v max v(ss_mpg)
meas tran stress_small_mgu_v max v(ss_mgu)
meas tran stress_small_mgk_v max v(ss_mgk)
meas tran stress_small_mgf_v max v(ss_mgf)
meas tran stress_small_mgc_v max v(ss_mgc)
meas tran stress_small_mgd_v max v(ss_mgd)
meas tran stress_small_mdp_v max v(ss_mdp)
meas tran stress_small_mdn_v max v(ss_mdn)
meas tran stress_small_mgp_v max v(ss_mgp)
let ssmax = stress_small_msw_v
if stress_small_mch_v > ssmax
  let ssmax = stress_small_mch_v
end
if stress_small_mbd_v > ssmax
  let ssmax = stress_small_mbd_v
end
if stress_small_min_v > ssmax
  let ssmax = stress_small_min_v
end
if stress_small_mtn_v > ssmax
  let ssmax = stress_small_mtn_v
end
if stress_small_mtp_v > ssmax
  let ssmax = stress_small_mtp_v
end
if stress_small_mpg_v > ssmax
  let ssmax = stress_small_mpg_v
end
if stress_small_mgu_v > ssmax
  let ssmax = stress_small_mgu_v
end
if stress_small_mgk_v > ssmax
  let ssmax = stress_small_mgk_v
end
if stress_small_mgf_v > ssmax
  let ssmax = stress_small_mgf_v
end
if stress_small_mgc_v > ssmax
  let ssmax = stress_small_mgc_v
end
if stress_small_mgd_v > ssmax
  let ssmax = stress_small_mgd_v
end
if stress_small_mdp_v > ssmax
  let ssmax = stress_small_mdp_v
end
if stress_small_mdn_v > ssmax
  let ssmax = stress_small_mdn_v
end
if stress_small_mgp_v > ssmax
  let ssmax = stress_small_mgp_v
end
let ssmargin = ssmax - v(vdd)[0]
echo "stress_small_max_v = $&ssmax"
echo "stress_small_over_vdd_v = $&ssmargin"

* charge drawn from vin at each edge, positive taken from vin
* Integrate from 1 ns before to 10 ns after the edge, less the mean current of
* the 9 ns before that window, and print the worst of the five cases.
meas tran i0_a6 avg i(vma6) from=90n to=99n
meas tran q0_a6 integ i(vma6) from=99n to=110n
meas tran i1_a6 avg i(vma6) from=190n to=199n
meas tran q1_a6 integ i(vma6) from=199n to=210n
let qon_a6 = (q0_a6 - i0_a6*11n)*1e15
let qoff_a6 = (q1_a6 - i1_a6*11n)*1e15
meas tran i0_a9 avg i(vma9) from=90n to=99n
meas tran q0_a9 integ i(vma9) from=99n to=110n
meas tran i1_a9 avg i(vma9) from=190n to=199n
meas tran q1_a9 integ i(vma9) from=199n to=210n
let qon_a9 = (q0_a9 - i0_a9*11n)*1e15
let qoff_a9 = (q1_a9 - i1_a9*11n)*1e15
meas tran i0_a12 avg i(vma12) from=90n to=99n
meas tran q0_a12 integ i(vma12) from=99n to=110n
meas tran i1_a12 avg i(vma12) from=190n to=199n
meas tran q1_a12 integ i(vma12) from=199n to=210n
let qon_a12 = (q0_a12 - i0_a12*11n)*1e15
let qoff_a12 = (q1_a12 - i1_a12*11n)*1e15
meas tran i0_b6 avg i(vmb6) from=90n to=99n
meas tran q0_b6 integ i(vmb6) from=99n to=110n
meas tran i1_b6 avg i(vmb6) from=190n to=199n
meas tran q1_b6 integ i(vmb6) from=199n to=210n
let qon_b6 = (q0_b6 - i0_b6*11n)*1e15
let qoff_b6 = (q1_b6 - i1_b6*11n)*1e15
meas tran i0_b12 avg i(vmb12) from=90n to=99n
meas tran q0_b12 integ i(vmb12) from=99n to=110n
meas tran i1_b12 avg i(vmb12) from=190n to=199n
meas tran q1_b12 integ i(vmb12) from=199n to=210n
let qon_b12 = (q0_b12 - i0_b12*11n)*1e15
let qoff_b12 = (q1_b12 - i1_b12*11n)*1e15
let qon = abs(qon_a6)
let qoff = abs(qoff_a6)
if abs(qon_a9) > qon
  let qon = abs(qon_a9)
end
if abs(qoff_a9) > qoff
  let qoff = abs(qoff_a9)
end
if abs(qon_a12) > qon
  let qon = abs(qon_a12)
end
if abs(qoff_a12) > qoff
  let qoff = abs(qoff_a12)
end
if abs(qon_b6) > qon
  let qon = abs(qon_b6)
end
if abs(qoff_b6) > qoff
  let qoff = abs(qoff_b6)
end
if abs(qon_b12) > qon
  let qon = abs(qon_b12)
end
if abs(qoff_b12) > qoff
  let qoff = abs(qoff_b12)
end
echo "charge_on_50r_0v6_fc = $&qon_a6"
echo "charge_off_50r_0v6_fc = $&qoff_a6"
echo "charge_on_50r_0v9_fc = $&qon_a9"
echo "charge_off_50r_0v9_fc = $&qoff_a9"
echo "charge_on_50r_1v2_fc = $&qon_a12"
echo "charge_off_50r_1v2_fc = $&qoff_a12"
echo "charge_on_2p_0v6_fc = $&qon_b6"
echo "charge_off_2p_0v6_fc = $&qoff_b6"
echo "charge_on_2p_1v2_fc = $&qon_b12"
echo "charge_off_2p_1v2_fc = $&qoff_b12"
echo "charge_on_fc = $&qon"
echo "charge_off_fc = $&qoff"

* charge of the small switches, at turn-on less the charge of the load's own step
meas tran i0_su avg i(vmsu) from=90n to=99n
meas tran q0_su integ i(vmsu) from=99n to=110n
meas tran i1_su avg i(vmsu) from=190n to=199n
meas tran q1_su integ i(vmsu) from=199n to=210n
meas tran i0_sd avg i(vmsd) from=90n to=99n
meas tran q0_sd integ i(vmsd) from=99n to=110n
meas tran i1_sd avg i(vmsd) from=190n to=199n
meas tran q1_sd integ i(vmsd) from=199n to=210n
meas tran v0_su find v(su_o) at=99n
meas tran v1_su find v(su_o) at=110n
meas tran v0_sd find v(sd_o) at=99n
meas tran v1_sd find v(sd_o) at=110n
let qon_su = (q0_su - i0_su*11n - 0.25p*(v1_su - v0_su))*1e15
let qon_sd = (q0_sd - i0_sd*11n - 0.25p*(v1_sd - v0_sd))*1e15
let qoff_su = (q1_su - i1_su*11n)*1e15
let qoff_sd = (q1_sd - i1_sd*11n)*1e15
let qson = abs(qon_su)
let qsoff = abs(qoff_su)
if abs(qon_sd) > qson
  let qson = abs(qon_sd)
end
if abs(qoff_sd) > qsoff
  let qsoff = abs(qoff_sd)
end
echo "charge_small_on_down_fc = $&qon_su"
echo "charge_small_off_down_fc = $&qoff_su"
echo "charge_small_on_up_fc = $&qon_sd"
echo "charge_small_off_up_fc = $&qoff_sd"
echo "charge_small_on_fc = $&qson"
echo "charge_small_off_fc = $&qsoff"

* pedestal 2 ns after ph falls, and droop while the input sits at 0.6 V
meas tran vq_on find v(q_out) at=199n
meas tran vq_held find v(q_out) at=202n
meas tran vq_a find v(q_out) at=210n
meas tran vq_b find v(q_out) at=390n
let ped = (vq_held - vq_on)*1000
echo "pedestal_mv = $&ped"
let droop = (vq_b - vq_a)*1e6
echo "droop_uv = $&droop"
let ileak = (vq_a - vq_b)*1e-12/180e-9*1e12
echo "leak_pa = $&ileak"
.endc
.end
