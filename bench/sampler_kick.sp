NIKSO sampler kickback among four samplers on one input

.param cm=0.25 amp=10m rsource=2k data=1

* SUPPLIES
VDDS vdd 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0

* CLOCKS FROM CMOS CHAINS
* DE, EE, DO and EO fire on falling clocks at 0, 90, 180 and 270 degrees of 8 GHz.
.subckt ckchain A Y VDD VSS
NP1 M A VDD VDD pmos_lvt l=21n nfin=1
NN1 M A VSS VSS nmos_lvt l=21n nfin=1
NP2 Y M VDD VDD pmos_lvt l=21n nfin=2
NN2 Y M VSS VSS nmos_lvt l=21n nfin=2
CM M VSS 0.3f
.ends ckchain
VCKDE ckde0 0 PULSE({vdd} 0 100p 12p 12p 50.5p 125p)
VCKEE ckee0 0 PULSE({vdd} 0 131.25p 12p 12p 50.5p 125p)
VCKDO ckdo0 0 PULSE({vdd} 0 162.5p 12p 12p 50.5p 125p)
VCKEO ckeo0 0 PULSE({vdd} 0 193.75p 12p 12p 50.5p 125p)
XCDE ckde0 ckde vddc vss ckchain
XCEE ckee0 ckee vddc vss ckchain
XCDO ckdo0 ckdo vddc vss ckchain
XCEO ckeo0 ckeo vddc vss ckchain

* INPUT
* PRBS7 at 16 Gb/s with 20 ps ramps, bit centres 28 ps after the source clock edges, through
* the gain stage load resistance. With data=0 the input is a constant +amp.
VDAT d 0 PWL(
+ 0p +1 149.25p +1 169.25p +1 211.75p +1 231.75p +1 274.25p +1 294.25p +1 336.75p +1
+ 356.75p +1 399.25p +1 419.25p +1 461.75p +1 481.75p -1 524.25p -1 544.25p -1 586.75p -1
+ 606.75p -1 649.25p -1 669.25p -1 711.75p -1 731.75p -1 774.25p -1 794.25p -1 836.75p -1
+ 856.75p +1 899.25p +1 919.25p -1 961.75p -1 981.75p -1 1024.25p -1 1044.25p -1 1086.75p -1
+ 1106.75p -1 1149.25p -1 1169.25p -1 1211.75p -1 1231.75p +1 1274.25p +1 1294.25p +1 1336.75p +1
+ 1356.75p -1 1399.25p -1 1419.25p -1 1461.75p -1 1481.75p -1 1524.25p -1 1544.25p -1 1586.75p -1
+ 1606.75p +1 1649.25p +1 1669.25p -1 1711.75p -1 1731.75p +1 1774.25p +1 1794.25p -1 1836.75p -1
+ 1856.75p -1 1899.25p -1 1919.25p -1 1961.75p -1 1981.75p +1 2024.25p +1 2044.25p +1 2086.75p +1
+ 2106.75p +1 2149.25p +1 2169.25p +1 2211.75p +1 2231.75p -1 2274.25p -1 2294.25p -1 2336.75p -1
+ 2356.75p +1 2399.25p +1 2419.25p -1 2461.75p -1 2481.75p -1 2524.25p -1 2544.25p -1 )
BIP sp 0 V = {cm} + {amp/2}*({data}*v(d) + {1-data})
BIN sn 0 V = {cm} - {amp/2}*({data}*v(d) + {1-data})
RSP sp inp {rsource}
RSN sn inn {rsource}
CSP inp vss 1f
CSN inn vss 1f

* SAMPLERS AT CODE 0 WITH FLOP LOADS
XDE inp inn ckde qde qbde vss vss vss vss vss vss vdd vss nikso_sampler
XEE inp inn ckee qee qbee vss vss vss vss vss vss vdd vss nikso_sampler
XDO inp inn ckdo qdo qbdo vss vss vss vss vss vss vdd vss nikso_sampler
XEO inp inn ckeo qeo qbeo vss vss vss vss vss vss vdd vss nikso_sampler
CQDE qde vss 0.3f
CQEE qee vss 0.3f
CQDO qdo vss 0.3f
CQEO qeo vss 0.3f

* DECISIONS AGAINST THE BITS
* Bit k is sampled 100 ps + k x 62.5 ps by DE (k even) or DO (k odd) and read 110 ps later.
* An edge sample between two equal bits is checked too.
.control
set noaskquit
set bits = ( 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 )
tran 0.25p 2750p
let half = 0.5*v(vdd)[0]
let wrongdata = 0
let wrongedge = 0
let checkededge = 0
let k = 0
set previous = 2
foreach b $bits
  let tread = 210e-12 + k*62.5e-12
  let odd = k - 2*floor(k/2)
  if odd eq 0
    meas tran qread find v(qde) at=$&tread
  else
    meas tran qread find v(qdo) at=$&tread
  end
  let wrongdata = wrongdata + ((qread gt half) ne $b)
  if $previous eq $b
    let tedge = 241.25e-12 + (k - 1)*62.5e-12
    if odd eq 0
      meas tran qedge find v(qeo) at=$&tedge
    else
      meas tran qedge find v(qee) at=$&tedge
    end
    let wrongedge = wrongedge + ((qedge gt half) ne $b)
    let checkededge = checkededge + 1
  end
  set previous = $b
  let k = k + 1
end
meas tran ivdd avg i(vdds) from=350p to=2350p
let power4 = -ivdd*v(vdd)[0]*1e6
meas tran tclk when v(ckde)=$&half fall=1
let centre = 128e-12 - tclk
echo "kick_bits = $&k"
echo "kick_wrong_data = $&wrongdata"
echo "kick_wrong_edge = $&wrongedge"
echo "kick_checked_edge = $&checkededge"
echo "power_four_uw = $&power4"
echo "bit_centre_after_clk_ps = $&centre"

* KICKBACK ON A CONSTANT INPUT
alterparam data = 0
reset
tran 0.25p 1000p
let kick = v(inp) - v(inn) - v(sp) + v(sn)
meas tran kickmax max kick from=300p to=800p
meas tran kickmin min kick from=300p to=800p
let kickmax_mv = 1000*kickmax
let kickmin_mv = 1000*kickmin
echo "kick_diff_max_mv = $&kickmax_mv"
echo "kick_diff_min_mv = $&kickmin_mv"
.endc
.end
