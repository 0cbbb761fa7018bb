* line bench: 16 bands at vctrl 0.30, 0.35, 0.40 V and vdd
* ------------------------------------------------------------------------------
* line.sp    Band frequencies of the free-running line
* ------------------------------------------------------------------------------
* ld is held high, so the band latches follow their inputs. The free-running
* ring sees its real loads: the counter on tap, the buffer and spine on clk
* and the PFD on fb and refpd. iline comes from the bias block.

.include ../cells/line.sp
.include ../cells/counter.sp
.include ../cells/buffer.sp
.include ../cells/pfd.sp
.include ../cells/bias.sp

.param cwire=0.15f
.options method=trap rshunt=1e10

* ==============================================================================
* Drivers
* ==============================================================================

.subckt driver vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {cwire}
.ends driver

vsup vdd 0 {vdd}

vbit0 in0 0 0
vbit1 in1 0 0
vbit2 in2 0 0
vbit3 in3 0 0
vlow low 0 0
vhigh high 0 {vdd}

xdb0 vdd 0 in0 band0 driver
xdb1 vdd 0 in1 band1 driver
xdb2 vdd 0 in2 band2 driver
xdb3 vdd 0 in3 band3 driver
xdld vdd 0 high ld driver
xdinj vdd 0 low inj driver
xdref vdd 0 low ref driver
xdrst vdd 0 low rst driver
xdr0 vdd 0 low r0 driver
xdr1 vdd 0 low r1 driver
xdr2 vdd 0 high r2 driver
xdpd vdd 0 low pd driver
xden vdd 0 low en driver

vctrl vctrl 0 0.30

* ==============================================================================
* Line and its loads
* ==============================================================================
* The counter's win and ld are left to the counter, except that ld into the
* line is held high here.

xbias vdd 0 ref pd icp iline vmid bias
Nicp icp icp 0 0 nmos_lvt l=20n nfin=8
xline vdd 0 ref vctrl iline band0 band1 band2 band3 win ld inj clk fb refpd hit
+ tap line
xcnt vdd 0 tap r0 r1 r2 rst win ldc tc counter
xbuf vdd 0 clk spine buffer
Cspine spine 0 {100f*cscale}
xpfd vdd 0 refpd fb en up upb dn dnb pfd
Nhitp hitb hit vdd vdd pmos_lvt l=20n nfin=2
Nhitn hitb hit 0 0 nmos_lvt l=20n nfin=2

.ic v(clk)=0 v(xline.s1)={vdd} v(xline.s2)=0 v(xline.s3)={vdd} v(xline.s4)=0
+ v(xline.s5)={vdd} v(xline.s6)=0 v(xline.lo)={vdd}


* ==============================================================================
* Measurement
* ==============================================================================
* Each band and vctrl gets a transient of its own, started from power-up:
* 1 ns for the bias and the ring to start, then a hold of three periods of an
* estimate that falls by the band step from 0.95 ns at band 0. A band change
* inside one transient stopped trap and gear alike on a time step too small.
* One period is taken after a third of the hold. A period that does not end
* inside its hold stays 0 Hz, which the table reader refuses.

.control
save clk vdd
let tb0 = 0.95e-9
let rstep = 1.095
let supply = @vsup[dc]
let levels = vector(4)
let levels[0] = 0.30
let levels[1] = 0.35
let levels[2] = 0.40
let levels[3] = supply
let results = vector(64)
let row = 0
while row < 64
  let code = row - 16*floor(row/16)
  let level = levels[floor(row/16)]
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*floor(code/8)
  let hold = 3*tb0/rstep^code
  let stop = 1e-9 + hold
  let from = 1e-9 + hold/3
  alter vctrl dc = $&level
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  tran 1p $&stop 0 3p uic
  let half = supply/2
  meas tran ta when v(clk)=$&half rise=1 from=$&from
  meas tran tb when v(clk)=$&half rise=2 from=$&from
  let const.results[row] = 0
  if tb < stop
    let const.results[row] = 1/(tb - ta)
  end
  destroy all
  let row = row + 1
end
setplot new
let index = vector(64)
setscale index
let band = index - 16*floor(index/16)
let vctrl = vector(64)
let freq = const.results
let row = 0
while row < 64
  let vctrl[row] = const.levels[floor(row/16)]
  let row = row + 1
end
* A name first made before any run lives in the constant plot and hides a
* later vector of the same name, so the table's names are used only here.
set wr_vecnames
set wr_singlescale
wrdata line.dat band vctrl freq
.endc

.end
