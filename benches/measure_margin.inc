* Phase margins: for each NAME in $margin_loops, the smallest margin of the complex loop gain loop_NAME in the
* current AC plot over the frequencies where |loop_NAME| falls through 1, printed as pm_NAME_deg, then the
* smallest of them all as phase_margin_deg

.control
let failed = 0
let phase_margin_deg = 360
foreach name $margin_loops
  * A let that fails keeps the old value, so each one that may fail starts from a value that fails the check.
  let smallest = 0
  let smallest = vecmin(mag(loop_{$name}))
  let falls = 0
  if smallest gt 0
    let level = db(loop_{$name})
    let phase = cph(loop_{$name}) * 180 / pi
    let count = length(level)
    let index = vector(count - 1)
    let falls = (level[0, count - 2] gt 0) * (level[1, count - 1] le 0)
  end

  * A rising crossing reads about -90 degrees on a good loop, so only the falling ones count.
  if vecmax(falls) eq 0
    echo Error: loop_$name is missing, has a zero in it or never falls through 1 inside the sweep
    let failed = failed + 1
  else
    let worst = 360
    while vecmax(falls) gt 0
      let at = vecmin(index * falls + count * (1 - falls))
      let fraction = level[at] / (level[at] - level[at + 1])
      let margin = 180 + phase[at] + fraction * (phase[at + 1] - phase[at])

      * into -180 to 180, since a loop that starts near +90 degrees unwraps past 360 at a resonance
      let margin = margin - 360 * floor(margin / 360)
      let margin = margin - 360 * (margin gt 180)
      if margin lt worst
        let worst = margin
      end
      let falls = falls * (index gt at)
    end
    let pm_{$name}_deg = worst
    print pm_{$name}_deg

    if worst lt phase_margin_deg
      let phase_margin_deg = worst
    end
  end
end

if failed eq 0
  print phase_margin_deg
end
.endc
