* EDGE NEAREST TARGET
* The lines run inside the deck's control block. As a control block of their own, ngspice left the
* $ variables of their let lines empty.
* The deck sets target in MHz, and its code source and output pair are vcode, outp and outn. The
* passband edge is the highest frequency under 2 MHz within 1 dB of the passband maximum, and it
* rises with the code. An edge at 2 MHz or over is taken as 2 MHz. Each bit from the MSB down is kept where its trial code gives an edge at or
* under the target, so the bits end on the highest such code. Its upper neighbour is always one of
* the refused trials, the one at its lowest zero bit, and decides which of the two lies nearer.
* Code 0 is measured only where no bit was kept. The search fails where the target lies outside the edges of the range or
* where a trial gives no edge. Every vector here lives in the constant plot, because each AC plot
* and its operating point are destroyed after their reading.
let search_code = 0
let search_code_edge = -1
let search_above = 256
let search_above_edge = -1
let search_trials = 0
let search_bit = 128
let search_phase = 1
let trial = 128
while search_phase gt 0
  if search_trials ge 10
    echo "Error: the edge search did not end in 10 trials"
    quit 1
  end
  let search_trials = search_trials + 1
  * TRIAL
  alter vcode dc = trial
  let trial_edge = -1
  ac dec 50 10k 2meg
  let trial_gain = db(v(outp) - v(outn))
  meas ac trial_peak max trial_gain from=10k to=2meg
  let trial_level = trial_peak - 1
  let trial_top = trial_gain[length(trial_gain) - 1]
  meas ac trial_edge when trial_gain=$&trial_level fall=last from=10k to=2meg
  * EDGE OVER 2 MHZ
  * A gain still within 1 dB of the maximum at the last point, 2 MHz, puts the edge at 2 MHz or over, which
  * counts as 2 MHz, and the crossing that the measure may find under it is a dip in the passband.
  * A passband maximum under -60 dB means the filter passes nothing, and the trial has no edge.
  let trial_finite = 0
  if trial_peak gt -60
    if trial_peak lt 1e30
      if abs(trial_top) lt 1e30
        let trial_finite = 1
      end
    end
  end
  if trial_finite eq 0
    let trial_edge = -1
  else
    if trial_top ge trial_level
      let trial_edge = 2e6
    end
  end
  set edge_text = "$&trial_edge"
  destroy all
  let trial_edge = $edge_text / 1e6
  if trial_edge le 0
    echo "Error: the AC analysis at code $&trial gave no passband edge"
    quit 1
  end
  * BITS, MSB FIRST
  if search_phase eq 1
    if trial_edge le target
      let search_code = trial
      let search_code_edge = trial_edge
    else
      let search_above = trial
      let search_above_edge = trial_edge
    end
    let search_bit = search_bit / 2
    let trial = search_code + search_bit
    if search_bit lt 1
      let search_phase = 0
    end
  else
    * CODE 0
    if trial_edge gt target
      echo "Error: the target lies under the edge at code 0, so the code range is exhausted"
      quit 1
    end
    let search_code_edge = trial_edge
    let search_phase = 0
  end
  if search_phase eq 0
    if search_code_edge lt 0
      let search_phase = 2
      let trial = 0
    end
  end
end

* RANGE END
if search_code eq 255
  if search_code_edge lt target
    echo "Error: the target lies over the edge at code 255, so the code range is exhausted"
    quit 1
  end
end

* NEARER NEIGHBOUR
let best_code = search_code
let best_edge = search_code_edge
if search_above eq search_code + 1
  if abs(search_above_edge - target) lt abs(search_code_edge - target)
    let best_code = search_above
    let best_edge = search_above_edge
  end
end
alter vcode dc = best_code
