* Centre frequency of band-pass responses: for each NAME in $centre_responses, the peak of the vector
* response_NAME in the current AC plot, refined by a parabola in log frequency and dB, printed as f0_NAME_hz

.control
foreach name $centre_responses
  * A let that fails keeps the old value, so each one that may fail starts from a value that fails the check.
  let smallest = 0
  let smallest = vecmin(mag(response_{$name}))

  if smallest le 0
    echo Error: response_$name is missing or has a zero in it
  else
    let level = db(response_{$name})
    let logf = log10(real(frequency))
    let count = length(level)
    let index = vector(count)
    let on_top = level eq vecmax(level)
    let top = vecmin(index * on_top + count * (1 - on_top))

    if (top eq 0) | (top eq count - 1)
      echo Error: response_$name peaks at the edge of the sweep
    else
      * parabola through the top and its two neighbours, the top at the origin
      let x_below = logf[top - 1] - logf[top]
      let x_above = logf[top + 1] - logf[top]
      let slope_below = (level[top - 1] - level[top]) / x_below
      let slope_above = (level[top + 1] - level[top]) / x_above
      let curve = (slope_below - slope_above) / (x_below - x_above)
      let offset = 0
      if curve lt 0
        let offset = (curve * x_below - slope_below) / (2 * curve)
      end
      if offset lt x_below
        let offset = x_below
      end
      if offset gt x_above
        let offset = x_above
      end
      let f0_{$name}_hz = 10 ^ (logf[top] + offset)
      print f0_{$name}_hz
    end
  end
end
.endc
