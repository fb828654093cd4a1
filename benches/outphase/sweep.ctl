* Outphasing sweep of the PA cell, inlined into the testbench's .control block by xschem.
* Before it the testbench sets search and available_dbm, and the deck holds the parameters
* theta, offset_db, supply_h and f0. Search 0 walks to the back-off crossing, 1 lowers the
* drive for the gain, and 3 runs theta 90 deg alone, the full-power angle.
* Every run writes its last cycles to point_N.txt and a line to points.txt. The figures come
* from the post script; what is reckoned here only chooses the next point.
*
* ngspice 45 takes a 'continue' inside an if as leaving the outer foreach, so the loop below has
* none: each pass either runs the head of the queue or takes one decision.
* The decisions' vectors live in the last run's plot, so a plot is destroyed only before a run.
* Inside brackets a variable's name ends at an underscore, so the indices are single words.

set num_threads=1
set wr_singlescale
set wr_vecnames

* RECORD
set f0 = 10e9
set period = 100e-12
set step = 0.5e-12
set cycles = 120
set saved_cycles = 12
set window_cycles = 5
set load_ohm = 50
let stop = $cycles * $period
let start = ($cycles - $saved_cycles) * $period
let backoff_ratio = 10^(-6/10)
set stop = "$&stop"
set start = "$&start"
set backoff_ratio = "$&backoff_ratio"
alterparam f0 = $f0

* SEARCH
set coarse = ( 10 30 50 70 90 110 130 150 170 )
set coarse_step = 20
set peak_halvings = 2
set backoff_bisections = 2
set gain_step_db = 6
set gain_brackets = 4
set gain_bisections = 3

set n = 0
echo search $search available_dbm $available_dbm f0_hz $f0 load_ohm $load_ohm > points.txt
echo point supply_h theta_deg offset_db >> points.txt

foreach supply_h 0.5e-9 0
  alterparam supply_h = $supply_h

  * Stage 1 is the coarse theta sweep, 2 the peak's refinement, 3 the walk to the back-off
  * crossing on one side and 4 its bisection, 5 and 6 the drive search for the gain, 7 the end.
  set stage = 1
  set queue = ( $coarse )
  if $search = 3
    set queue = ( 90 )
  end
  set offset = 0
  set halvings_wanted = $peak_halvings
  set results = ( )

  while $stage < 7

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
      alterparam offset_db = $offset
      reset
      tran $step $stop $start $step
      linearize
      let samples = length(time)
      let window = $window_cycles * $period / $step
      let first = samples - window - 1
      let last = samples - 2
      let w0 = 2 * pi * $f0
      let in_phase = 2 * mean(v(out)[first,last] * cos(w0 * time[first,last]))
      let quadrature = 2 * mean(v(out)[first,last] * sin(w0 * time[first,last]))
      let output = (in_phase^2 + quadrature^2) / (2 * $load_ohm)
      set measured = "$&output"
      let count = $n + 1
      set n = "$&count"
      wrdata point_{$n}.txt v(out) v(supply) i(vsupply) v(in_lead) i(vin_lead) v(in_lag) i(vin_lag)
      echo $n $supply_h $theta $offset >> points.txt
      set results = ( $results $measured )
    else
      set acted = 0

      * COARSE SWEEP DONE: THE GREATEST OUTPUT
      if $stage = 1
        set coarse_power = ( $results )
        let index = 1
        let best = 1
        while index <= $#coarse_power
          if $coarse_power[$&index] > $coarse_power[$&best]
            let best = index
          end
          let index = index + 1
        end
        set top = "$&best"
        set peak_theta = $coarse[$top]
        set peak_value = $coarse_power[$top]
        let half = $coarse_step / 2
        set half = "$&half"
        set halvings = 0
        let below = $peak_theta - $half
        let above = $peak_theta + $half
        set queue = ( $&below $&above )
        set results = ( )
        set stage = 2
        if $search = 3
          set queue = ( )
          set stage = 7
        end
        set acted = 1
      end

      * PEAK: KEEP THE GREATER NEIGHBOUR, HALVE THE STEP
      if $stage = 2
        if $acted = 0
          let below = $peak_theta - $half
          let above = $peak_theta + $half
          if $results[1] > $peak_value
            set peak_theta = "$&below"
            set peak_value = $results[1]
          end
          if $results[2] > $peak_value
            set peak_theta = "$&above"
            set peak_value = $results[2]
          end
          set results = ( )
          let halvings = $halvings + 1
          set halvings = "$&halvings"
          let half = $half / 2
          set half = "$&half"
          let target = $peak_value * $backoff_ratio
          set target = "$&target"
          if $halvings < $halvings_wanted
            let below = $peak_theta - $half
            let above = $peak_theta + $half
            set queue = ( $&below $&above )
          else
            if $search = 1
              set stage = 5
              set high_db = 0
              set low_db = -$gain_step_db
              set brackets = 1
              set offset = $low_db
              set queue = ( $peak_theta )
            end
            if $search = 0
              set stage = 3
              set side = -1
            end
          end
          set acted = 1
        end
      end

      * BACK-OFF: WALK THE COARSE GRID AWAY FROM THE PEAK TO THE FIRST POINT BELOW PSAT - 6 DB
      if $stage = 3
        if $acted = 0
          let near = $peak_theta
          let far = $peak_theta
          let found = 0
          let steps = 0
          while steps < $#coarse_power - 1 & found = 0
            let steps = steps + 1
            let index = $top + $side * steps
            let turns = 0
            if index < 1
              let index = index + $#coarse_power
              let turns = -1
            end
            if index > $#coarse_power
              let index = index - $#coarse_power
              let turns = 1
            end
            set place = "$&index"
            let near = far
            let far = $coarse[$place] + 180 * turns
            if $coarse_power[$place] < $target
              let found = 1
            end
          end
          set bisections = 0
          if found > 0
            set near = "$&near"
            set far = "$&far"
            let middle = ($near + $far) / 2
            set queue = ( $&middle )
            set stage = 4
          else
            echo no back-off crossing on side $side of the peak at $peak_theta deg
            if $side < 0
              set side = 1
            else
              set stage = 7
            end
          end
          set acted = 1
        end
      end

      * BACK-OFF: BISECT THE BRACKET, THEN THE OTHER SIDE
      if $stage = 4
        if $acted = 0
          let middle = ($near + $far) / 2
          if $results[1] < $target
            set far = "$&middle"
          else
            set near = "$&middle"
          end
          set results = ( )
          let bisections = $bisections + 1
          set bisections = "$&bisections"
          if $bisections < $backoff_bisections
            let middle = ($near + $far) / 2
            set queue = ( $&middle )
          else
            if $side < 0
              set side = 1
              set stage = 3
            else
              set stage = 7
            end
          end
          set acted = 1
        end
      end

      * GAIN: LOWER THE DRIVE IN STEPS UNTIL THE OUTPUT LIES BELOW PSAT - 6 DB
      if $stage = 5
        if $acted = 0
          if $results[1] < $target
            set stage = 6
            set bisections = 0
            let middle = ($low_db + $high_db) / 2
            set offset = "$&middle"
            set queue = ( $peak_theta )
          else
            set high_db = $low_db
            let low = $low_db - $gain_step_db
            set low_db = "$&low"
            let brackets = $brackets + 1
            set brackets = "$&brackets"
            if $brackets > $gain_brackets
              echo drive search: the output stays above psat - 6 dB down to $high_db dB
              set stage = 7
            else
              set offset = $low_db
              set queue = ( $peak_theta )
            end
          end
          set results = ( )
          set acted = 1
        end
      end

      * GAIN: BISECT THE DRIVE
      if $stage = 6
        if $acted = 0
          if $results[1] < $target
            set low_db = $offset
          else
            set high_db = $offset
          end
          set results = ( )
          let bisections = $bisections + 1
          set bisections = "$&bisections"
          if $bisections < $gain_bisections
            let middle = ($low_db + $high_db) / 2
            set offset = "$&middle"
            set queue = ( $peak_theta )
          else
            set stage = 7
          end
          set acted = 1
        end
      end
    end
  end
end
echo ran $n points
