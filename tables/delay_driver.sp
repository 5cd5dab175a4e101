driver settling into 1, 2 and 4 units of the DAC array

* ----------------------------------------------------------------------------
* delay_driver.sp   driver settling table at one corner
* ----------------------------------------------------------------------------
* make_delays.py fills the @NAME@ fields and runs one copy per corner.

@HEADER@
.include @CELLS@
.include @ROOT@/blocks/sampler.sp
.include @ROOT@/blocks/dac_array.sp
.include @ROOT@/blocks/driver.sp
.include @ROOT@/blocks/comparator.sp
.include @ROOT@/blocks/reset_switch.sp
.include @ROOT@/blocks/sar_analog.sp

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supplies, references and input
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vref    vref_s  0       {vref}
rref    vref_s  vref    10
vcm     vcm_s   0       {vcm}
rcm     vcm_s   vcm     100
vin     vin_s   0       {vcm}
rin     vin_s   vin     10k

* ----------------------------------------------------------------------------
* logic levels, 1 ns edges through 1 kOhm into the kit cells of sar_analog
* ----------------------------------------------------------------------------
* Reset opens at 0.5 us with every plate at vss and the drivers enabled.
* Each loaded bit then rises and falls, 1.25 us apart: b4 (1 unit) from
* 1 us, b5 (2 units) from 3.5 us, segment 0 (4 units) from 6 us.
vreset    reset_s    0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vreset_b  reset_b_s  0  pwl(0 0 0.5u 0 0.501u {vdd})
vb4       b4_s       0  pwl(0 0 1u 0 1.001u {vdd} 2.25u {vdd} 2.251u 0)
vb5       b5_s       0  pwl(0 0 3.5u 0 3.501u {vdd} 4.75u {vdd} 4.751u 0)
vseg0     seg0_s     0  pwl(0 0 6u 0 6.001u {vdd} 7.25u {vdd} 7.251u 0)
vlow      low_s      0  0

rreset    reset_s    reset     1k
rreset_b  reset_b_s  reset_b   1k
rb4       b4_s       b4        1k
rb5       b5_s       b5        1k
rseg0     seg0_s     seg0      1k
rlow      low_s      low       1k

* track low (drivers enabled), track_b high, comp_clk low
xdut    vin vref vcm vdd vdd vdd vss low vdd reset reset_b low
+       seg0 low low low low low low low
+       low low low low low low low
+       b5 b4 low low low low comp  sar_analog

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* A time runs from the bit's 50% crossing to the plate's 50% crossing (delay)
* and to its last entry into the band of vref/10240 around the rail
* (settling). The plate must still be in the band 1.2 us after the edge. A
* missing measure prints no row, which fails the table.
.control
set num_threads=1
save v(vdd) v(vref_s) v(b4) v(b5) v(seg0) v(xdut.bot_b4) v(xdut.bot_b5) v(xdut.bot_seg0)
tran 1n 8.5u 0 10n

meas tran rail find v(vdd) at=0.4u
meas tran reference find v(vref_s) at=0.4u
let half = rail/2
let plate_half = reference/2
let band = reference/10240

compose units_list values 1 2 4
let index = 0
foreach bit b4 b5 seg0
  let units = units_list[index]
  let rising = 1
  foreach direction rise fall
    let edge = -1
    let crossed = -1
    let entered = -1
    let at_end = 1e6
    meas tran edge when v($bit)=$&half $direction=1
    meas tran crossed when v(xdut.bot_$bit)=$&plate_half $direction=1
    if rising = 1
      let error = abs(v(xdut.bot_$bit) - v(vref_s))/band
    else
      let error = abs(v(xdut.bot_$bit))/band
    end
    let window_end = edge + 1.2u
    meas tran entered when error=1 cross=last from=$&edge to=$&window_end
    meas tran at_end find error at=$&window_end
    let delay_ns = (crossed - edge)*1e9
    let settle_ns = (entered - edge)*1e9
    if edge > 0 & crossed > edge & entered > edge & at_end < 1
      echo "row $&units $direction $&delay_ns $&settle_ns"
    end
    let rising = 0
  end
  let index = index + 1
end
.endc

.end
