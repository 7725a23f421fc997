NIKSO sampler pin capacitance

.param cm=0.25 clkdc=0

* SUPPLIES
VDDS vdd 0 {vdd}
VSS vss 0 0

* PINS
* One input and the clock get a 1 V AC source each, in two separate runs, with the clock
* held at VDD (reset) and at VSS (evaluation, latch decided by a 20 mV input).
VIP inp 0 DC {cm+10m} AC 1
VIN inn 0 DC {cm-10m}
VCK clk 0 DC {clkdc*vdd} AC 0
XS inp inn clk q qb vss vss vss vss vss vss vdd vss nikso_sampler
CQ q vss 0.3f

.control
set noaskquit
foreach state 1 0
  alterparam clkdc = $state
  reset
  alter vip ac = 1
  alter vck ac = 0
  ac lin 1 1g 1g
  let cin = imag(-i(vip))/(2*pi*1e9)*1e15
  echo "cin_ff_clk{$state} = $&cin"
  alter vip ac = 0
  alter vck ac = 1
  ac lin 1 1g 1g
  let cclk = imag(-i(vck))/(2*pi*1e9)*1e15
  echo "cclk_ff_clk{$state} = $&cclk"
end
.endc
.end
