* ==============================================================================
* dzpump.inc  helper dead-zone and kick deck, both sides
* ==============================================================================
* The cycle measured is the second, with its ck_ref edge at 4.55 ns.

.include benches/dzpump_blocks.inc

vfllclr fll_clr 0 0
.save v(ck_ref) v(fb400) i(vtune)
.control
set num_threads=1
let tref   = 2.5e-9
let t1     = 4.05e-9
let t2     = t1 + tref
let tstop  = t2 + 50e-12
let qmin   = 2e-15
let step   = 8e-12
let span   = 500e-12
let failed = 0
let runt   = 20e-12

* ------------------------------------------------------------------------------
* Offset grid
* ------------------------------------------------------------------------------
* The search probes the offsets that plain bisection of the span down to the
* step would probe, and each one is computed as bisection computes it, the mean
* of its two parents, so that a probed offset is the same number either way.
let cells = 1
while span/cells > step
  let cells = 2*cells
end
let cell = span/cells
let grid = vector(cells + 1)
let grid[0] = 0
let grid[$&cells] = span
let half_gap = cells/2
while half_gap >= 1
  let index = half_gap
  while index < cells
    let below = index - half_gap
    let above = index + half_gap
    let grid[$&index] = (grid[$&below] + grid[$&above])/2
    let index = index + 2*half_gap
  end
  let half_gap = half_gap/2
end

* ------------------------------------------------------------------------------
* Search on the deck's side
* ------------------------------------------------------------------------------
* Every transient leaves its plot, so loop state is kept in the const plot and
* each result is carried over in a shell variable. The offset moves the source
* of the feedback clock, and the figure is the edge spacing measured at ck_ref
* and fb400, so the delay of the feedback path drops out.
*
* The first trial, at the widest spacing, also gives the switch kick: the
* charge of the pulse less its mean current times its width at half that
* current, which is what the switches add at their edges whatever the width.
*
* The dead zone is the spacing at the first grid offset whose charge exceeds
* qmin, offset 0 counting as below, which is what bisection finds while the
* charge grows with the offset. Each probe is aimed from the charges already
* seen instead, and the search ends once a failing and a passing offset are one
* cell apart. The first aim assumes the pump moves qmin once its pulse at half
* current would be runt wide. Later aims interpolate between the bracket's ends,
* or extrapolate from the last two passing offsets while no offset has failed.
* After four aimed probes the rest is plain bisection, which bounds the count
* however the charge behaves.
let lo = 0
let hi = cells
let q_lo = 0
let q_hi = 0
let prev_hi   = 0
let prev_q_hi = 0
let hi_spacing = 0
let width_side = 0
let aimed = 0
let index = cells
let probe = 1
while probe > 0
  let trial = grid[$&index]
  let offset_now = side*trial
  alterparam offset = $&offset_now
  reset
  tran 5p $&tstop
  let ipump  = side*i(vtune)
  let qcycle = 1
  let tref_edge = -1
  let tfb_edge  = -1
  meas tran qcycle integ ipump from=$&t1 to=$&t2
  meas tran tref_edge when v(ck_ref)=$&half rise=1 from=$&t1 to=$&t2
  let fb_from = tref_edge - span - 0.2e-9
  let fb_to   = tref_edge + span + 0.2e-9
  meas tran tfb_edge  when v(fb400)=$&half rise=1 from=$&fb_from to=$&fb_to
  let spacing = tfb_edge - tref_edge
  let bad = 0
  if qcycle = 1 or tref_edge < 0 or tfb_edge < 0
    let bad = 1
  end
  let kick  = 0
  let width = 0
  if index = cells
    let ipeak = 0
    let ta    = -1
    let tb    = -1
    let iflat = 0
    let tr    = -1
    let tf    = -1
    meas tran ipeak max ipump from=$&t1 to=$&t2
    let level = ipeak/2
    meas tran ta when ipump=$&level rise=1 from=$&t1 to=$&t2
    meas tran tb when ipump=$&level fall=1 from=$&ta to=$&t2
    let tc = ta + (tb - ta)/4
    let td = tb - (tb - ta)/4
    meas tran iflat avg ipump from=$&tc to=$&td
    let level = iflat/2
    meas tran tr when ipump=$&level rise=1 from=$&t1 to=$&t2
    meas tran tf when ipump=$&level fall=1 from=$&tr to=$&t2
    let width = tf - tr
    let kick  = qcycle - iflat*width
    if ta < 0 or tb < 0 or tr < 0 or tf < 0 or iflat <= 0
      let bad = 1
    end
    let flat_ua  = iflat*1e6
    let width_ps = width*1e12
    echo "pump $&flat_ua uA for $&width_ps ps"
  end
  set qtext = "$&qcycle"
  set stext = "$&spacing"
  set ktext = "$&kick"
  set btext = "$&bad"
  set wtext = "$&width"
  setplot const
  destroy all
  let q = $qtext
  let spacing = $stext
  if $btext = 1
    echo "error: a measurement failed at offset $&offset_now"
    let failed = 1
  end
  let spacing_ps = spacing*1e12
  let charge_fc  = q*1e15
  echo "edge spacing $&spacing_ps ps, charge $&charge_fc fC"

  * Bracket
  if index = cells
    let kick_side  = $ktext
    let width_side = $wtext
    let hi_spacing = spacing
    let q_hi = q
    if q < qmin
      echo "error: no pump charge at the widest spacing"
      let failed = 1
    end
  else
    if q > qmin
      let prev_hi   = hi
      let prev_q_hi = q_hi
      let hi = index
      let hi_spacing = spacing
      let q_hi = q
    else
      let lo = index
      let q_lo = q
    end
  end

  * Next offset
  if index = cells
    let index = ceil((span - width_side + runt)/cell)
  else
    let aimed = aimed + 1
    if aimed >= 4 or q_hi <= qmin
      let index = floor((lo + hi)/2)
    else
      if lo > 0
        let index = ceil(lo + (qmin - q_lo)*(hi - lo)/(q_hi - q_lo))
      else
        let index = hi - 1
        if prev_q_hi > q_hi
          let index = ceil(hi - (q_hi - qmin)*(prev_hi - hi)/(prev_q_hi - q_hi))
        end
      end
    end
  end
  let index = min(max(index, lo + 1), hi - 1)
  if hi - lo <= 1
    let probe = 0
  end
end
let result = abs(hi_spacing)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let deadzone_ps = result*1e12
let kick_fc     = abs(kick_side)*1e15
if failed = 0
  echo "deadzone_ps = $&deadzone_ps"
  echo "kick_fc = $&kick_fc"
end
.endc
