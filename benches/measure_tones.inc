* Gains of three tones and the selectivity: for NAME in low f0 high, the amplitude at tone_NAME_hz of the
* vector record in the current, linearized transient plot over the whole periods after settle, over tone_peak.
* Prints gain_low, gain_f0, gain_high and select_db, gain_f0 over the larger side tone in dB.

.control
* A let that fails keeps the old value, so each one that may fail starts from a value that fails the check.
let count = 0
let count = length(record)
let uneven = 1
if count gt 2
  let step = time[1] - time[0]
  let steps = time[1, count - 1] - time[0, count - 2]
  let uneven = vecmax(abs(steps - step)) / step
end

* A single-bin DFT needs evenly spaced samples, which only linearize gives.
if uneven gt 1e-6
  echo Error: the record is missing or not evenly sampled, so it needs linearize first
else
  let index = vector(count)
  * linearize carries its grid up to half a step past the end of the run and extrapolates there,
  * so the last sample is left out.
  let last = count - 2
  let tones = 0
  foreach name low f0 high
    let gain_{$name} = 0
    let periods = 0
    let period = 1 / tone_{$name}_hz
    let periods = floor((time[last] - settle + step) / period)
    if periods lt 1
      echo Error: the record holds no whole period of tone_$name after settle
    else
      let samples = nint(periods * period / step)
      let inside = (index gt (last - samples)) * (index le last)

      * The DC level is taken out first, since it would leak into a window a rounding short of whole periods.
      let level = mean(record * inside) * count / samples
      let phase = 2 * pi * tone_{$name}_hz * time
      let in_phase = mean((record - level) * inside * cos(phase)) * count / samples
      let quadrature = mean((record - level) * inside * sin(phase)) * count / samples
      let gain_{$name} = 2 * sqrt(in_phase ^ 2 + quadrature ^ 2) / tone_peak
      let tones = tones + 1
    end
  end

  * A missing side tone would read as perfect rejection, so a gain under 1e-4 counts as no tone at all.
  * The other tones leak about 1e-6 into an empty bin.
  if tones eq 3
    if (gain_low lt 1e-4) | (gain_f0 lt 1e-4) | (gain_high lt 1e-4)
      echo Error: a tone is missing from the record
    else
      let side = gain_low
      if gain_high gt gain_low
        let side = gain_high
      end
      let select_db = db(gain_f0 / side)
      print gain_low gain_f0 gain_high select_db
    end
  end
end
.endc
