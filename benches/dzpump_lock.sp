dzpump_lock helper charge and flag with the detector's edges coinciding
* ==============================================================================
* dzpump_lock.sp  helper at rest in lock, cycle by cycle
* ==============================================================================
* At offset 0 the reference and feedback edges coincide, so the pfd sends up
* and dn pulses of its reset width in every cycle, and the pump must stay
* inside its dead zone on both sides. The first cycle arms the replica
* flip-flops and is not read. fll_clr is let go before the second cycle, as
* the sequencer does in HANDOVER, and the flag is read at the end.

.include benches/dzpump_blocks.inc

vfllclr fll_clr 0 pulse({vdd} 0 3.4n {tedge} {tedge} 1 2)
.save v(ck_ref) v(fb400) v(flag) i(vtune)

.control
set num_threads=1
let tref   = 2.5e-9
let t1     = 4.05e-9
let cycles = 4
let tstop  = t1 + cycles*tref
tran 5p $&tstop

* ------------------------------------------------------------------------------
* Charge of each cycle after the first
* ------------------------------------------------------------------------------
let failed = 0
let worst  = 0
let cycle  = 0
while cycle < cycles
  let from = t1 + cycle*tref
  let to   = from + tref
  let qcycle    = 1
  let tref_edge = -1
  let tfb_edge  = -1
  meas tran qcycle integ i(vtune) from=$&from to=$&to
  meas tran tref_edge when v(ck_ref)=$&half rise=1 from=$&from to=$&to
  meas tran tfb_edge  when v(fb400)=$&half rise=1 from=$&from to=$&to
  if qcycle = 1 or tref_edge < 0 or tfb_edge < 0
    echo "error: a measurement failed in cycle $&cycle"
    let failed = 1
  end
  let spacing_ps = (tfb_edge - tref_edge)*1e12
  let charge_fc  = qcycle*1e15
  echo "cycle from $&from s: edge spacing $&spacing_ps ps, charge $&charge_fc fC"
  let worst = max(worst, abs(qcycle))
  let cycle = cycle + 1
end

* ------------------------------------------------------------------------------
* Flag
* ------------------------------------------------------------------------------
let tflag = tstop - 20e-12
let vflag = -1
meas tran vflag find v(flag) at=$&tflag
if vflag < 0
  echo "error: the flag was not read"
  let failed = 1
end
let flag_set = 0
if vflag > half
  let flag_set = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let charge_fc = worst*1e15
if failed = 0
  echo "charge_fc = $&charge_fc"
  echo "flag_set = $&flag_set"
end
.endc
.end
