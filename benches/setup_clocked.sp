* ilex_dfsei_1 setup in clocked use, the old value written by a clock cycle before the capture
* Straight ramps of 18.6 ps (20 % to 80 %, 31 ps in all) on D and CLK, 1 fF on Q.
* CLK rises at 0.5 ns and falls at 2.5 ns with D at the old value, then rises at 5.5 ns to capture
* the new value, which D takes at its 50 % point off before the edge.

.param ramp = {18.6p / 0.6}
.param off = 2n
.param dnew = 1

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* clock: one 2 ns pulse, 3 ns low, then the capturing edge
Vclk clk 0 PWL(0 0 {0.5n - ramp/2} 0 {0.5n + ramp/2} {vdd} {2.5n - ramp/2} {vdd} {2.5n + ramp/2} 0
+ {5.5n - ramp/2} 0 {5.5n + ramp/2} {vdd})

* data: the old value until it moves to dnew
Vd d 0 PWL(0 {(1 - dnew) * vdd} {5.5n - off - ramp/2} {(1 - dnew) * vdd} {5.5n - off + ramp/2} {dnew * vdd})

* Xdut by port: Q=q CLK=clk D=d VDD=vdd VSS=vss
Xdut q clk d vdd vss ilex_dfsei_1
Cload q 0 1f

.control
set num_threads=1

* supply and the ramp as simulated
tran 1p 1n
meas tran supply find v(vdd) at=0.9n
meas tran slew trig v(clk) val=0.2*supply rise=1 targ v(clk) val=0.8*supply rise=1
let half = supply / 2
let slew_ps = slew * 1e12
set half = "$&half"
set supply = "$&supply"
echo "slew_ps = $&slew_ps"
destroy all

foreach new 1 0
  if $new eq 1
    set edge = rise
  else
    set edge = fall
  end
  alterparam dnew = $new

  * clock-to-Q with D settled early, which the growth rule bounds
  alterparam off = 2n
  reset
  tran 1p 7.5n 0 5p
  meas tran reference trig v(clk) val=$half rise=1 td=5n targ v(q) val=$half {$edge}=1 td=5n
  let reference_ps = reference * 1e12
  set reference = "$&reference"
  echo "reference_{$edge}_ps = $&reference_ps"
  destroy all

  * A capture passes when Q holds the old value before the edge and the new one within 1 % of VDD
  * at the end, clock-to-Q is at most 10 % above the reference, and x = xr and h = hr within 10 %
  * of VDD. Runs 1 and 2 check that 0 fails and 512 ps passes, runs 3 to 12 halve to 0.5 ps.
  set low = 0
  set high = 512p
  set bracket = 1
  foreach run 1 2 3 4 5 6 7 8 9 10 11 12
    if $run eq 1
      set off = $low
    else
      if $run eq 2
        set off = $high
      else
        let middle = ($low + $high) / 2
        set off = "$&middle"
      end
    end
    alterparam off = $off
    reset
    tran 1p 7.5n 0 5p
    meas tran before find v(q) at=5.3n
    meas tran final find v(q) at=7.4n
    meas tran x find v(xdut.x) at=7.4n
    meas tran xr find v(xdut.xr) at=7.4n
    meas tran h find v(xdut.h) at=7.4n
    meas tran hr find v(xdut.hr) at=7.4n
    let started = abs(before - (1 - $new) * $supply) le 0.1 * $supply
    let settled = abs(final - $new * $supply) le 0.01 * $supply
    let agree = (abs(x - xr) le 0.1 * $supply) and (abs(h - hr) le 0.1 * $supply)
    let passes = started and settled and agree
    if passes
      meas tran delay trig v(clk) val=$half rise=1 td=5n targ v(q) val=$half {$edge}=1 td=5n
      let passes = delay le 1.1 * $reference
    end
    if $run eq 1
      if passes
        set bracket = 0
      end
    else
      if $run eq 2
        if not passes
          set bracket = 0
        end
      else
        if passes
          set high = $off
        else
          set low = $off
        end
      end
    end
    destroy all
  end
  let setup_ps = $high * 1e12
  echo "setup_{$edge}_ps = $&setup_ps"
  echo "bracket_{$edge} = $bracket"
end
.endc
.end
