* Stress sweep of the PA cell, inlined into the testbench's .control block by xschem.
*
* ngspice 45 takes a 'continue' inside an if as leaving the outer foreach, so the loop below has
* none: each pass either runs the head of the queue or takes one decision.
* The decisions' vectors live in the last run's plot, so a plot is destroyed only before a run.
* Inside brackets a variable's name ends at an underscore, so the indices are single words.
* A stress reaches the decisions through $&, which keeps six significant digits, so runs closer
* than that rank as equal here; the post script allows for it.

set num_threads=1
set wr_singlescale
set wr_vecnames

* RECORD
set f0 = 10e9
set period = 100e-12
set step = 0.5e-12
set cycles = 120
set saved_cycles = 12
set stress_cycles = 10
set load_ohm = 50
let stop = $cycles * $period
let start = ($cycles - $saved_cycles) * $period
set stop = "$&stop"
set start = "$&start"
alterparam f0 = $f0

* SEARCH
set coarse = ( 10 30 50 70 90 110 130 150 170 )
set coarse_step = 20
set headroom_db = 1
set near = 0.9
set resolution = 0.25
set golden = 0.381966
set golden_runs = 14

set n = 0
echo search $search available_dbm $available_dbm f0_hz $f0 load_ohm $load_ohm > points.txt
echo point supply_h theta_deg offset_db >> points.txt
alterparam offset_db = $headroom_db

foreach supply_h 0.5e-9 0
  alterparam supply_h = $supply_h

  * Stage 1 is the coarse sweep, 2 the golden-section search about each chosen peak, 3 the end.
  set stage = 1
  set queue = ( $coarse )
  set results = ( )
  set refining = 0

  while $stage < 3

    * ONE RUN
    if $#queue > 0
      set theta = $queue[1]
      if $#queue > 1
        set queue = ( $queue[2-$#queue] )
      else
        set queue = ( )
      end
      destroy all
      alterparam theta = $theta
      reset
      tran $step $stop $start $step
      linearize
      let samples = length(time)
      let window = $stress_cycles * $period / $step
      let first = samples - window - 1
      let last = samples - 2
      let worst = 0
      foreach branch lead lag
        let gate = v(xdut.x{$branch}.gate_lower)[first,last]
        let middle = v(xdut.x{$branch}.mid)[first,last]
        let cascode = v(xdut.x{$branch}.gate_upper)[first,last]
        let drain = v(xdut.drain_{$branch})[first,last]
        let worst = max(worst, vecmax(abs(gate)))
        let worst = max(worst, vecmax(abs(gate - middle)))
        let worst = max(worst, vecmax(abs(middle)))
        let worst = max(worst, vecmax(abs(cascode - middle)))
        let worst = max(worst, vecmax(abs(cascode - drain)))
        let worst = max(worst, vecmax(abs(drain - middle)))
      end
      let count = $n + 1
      set n = "$&count"
      wrdata point_{$n}.txt v(out) v(supply) i(vsupply) v(in_lead) i(vin_lead) v(in_lag) i(vin_lag) v(xdut.xlead.gate_lower) v(xdut.xlead.mid) v(xdut.xlead.gate_upper) v(xdut.drain_lead) v(xdut.xlag.gate_lower) v(xdut.xlag.mid) v(xdut.xlag.gate_upper) v(xdut.drain_lag) v(vbias) v(xdut.upper) v(xdut.xbias.stack_mid)
      echo $n $supply_h $theta $headroom_db >> points.txt
      set results = ( $results $&worst )
    else

      * COARSE SWEEP DONE: EVERY LOCAL MAXIMUM NEAR THE GREATEST
      * The sweep is one period of theta, so the first and last angles are neighbours.
      if $stage = 1
        set coarse_stress = ( $results )
        set results = ( )
        let size = $#coarse_stress
        let greatest = 0
        let index = 1
        while index <= size
          let greatest = max(greatest, $coarse_stress[$&index])
          let index = index + 1
        end
        set peaks = ( )
        let index = 1
        while index <= size
          let before = index - 1
          let after = index + 1
          if before < 1
            let before = size
          end
          if after > size
            let after = 1
          end
          if $coarse_stress[$&index] >= $coarse_stress[$&before] & $coarse_stress[$&index] >= $coarse_stress[$&after] & $coarse_stress[$&index] >= $near * greatest
            set peaks = ( $peaks $&index )
          end
          let index = index + 1
        end
        echo supply lead $supply_h H: peaks at coarse points $peaks
        set stage = 2
      end

      * GOLDEN SECTION: NARROW THE BRACKET ABOUT THE BEST ANGLE SO FAR
      if $stage = 2
        if $refining = 1
          if $results[1] > $best_value
            if $probe > $best
              set low = $best
            else
              set high = $best
            end
            set best = $probe
            set best_value = $results[1]
          else
            if $probe > $best
              set high = $probe
            else
              set low = $probe
            end
          end
          set results = ( )
          let tries = $tries + 1
          set tries = "$&tries"
          let width = ($high) - ($low)
          if width <= $resolution
            set refining = 0
          else
            if $tries >= $golden_runs
              echo stress peak near $best deg not within $resolution deg after $tries runs
              set refining = 0
            end
          end
        end

        * NEXT PEAK, BRACKETED BY ITS COARSE NEIGHBOURS
        if $refining = 0
          if $#peaks > 0
            set top = $peaks[1]
            if $#peaks > 1
              set peaks = ( $peaks[2-$#peaks] )
            else
              set peaks = ( )
            end
            set best = $coarse[$top]
            set best_value = $coarse_stress[$top]
            let low = $best - $coarse_step
            let high = $best + $coarse_step
            set low = "$&low"
            set high = "$&high"
            set tries = 0
            set refining = 1
          else
            set stage = 3
          end
        end

        * PROBE THE WIDER SIDE
        if $refining = 1
          let above = ($high) - ($best)
          let below = ($best) - ($low)
          if above >= below
            let probe = ($best) + $golden * above
          else
            let probe = ($best) - $golden * below
          end
          set probe = "$&probe"
          set queue = ( $probe )
        end
      end
    end
  end
end
echo ran $n points
