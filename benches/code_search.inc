.control
* CODE NEAREST TARGET
* The deck sets target in uS, and its code source and output short are vcode and vshort. Every
* vector here lives in the constant plot, because each AC plot is destroyed after its reading.
* Gm rises with the code by a near-constant ratio, so each trial lies where a straight line in
* log Gm meets the target, between the last code at or under it and the first code over it.
* Where two trials in a row move the same end of a closed bracket, the next one halves it instead.
* The search ends when those two codes are neighbours, and it fails where the target lies
* outside the range, where a trial gives no Gm or where twelve trials do not close the bracket.
* The deck also sets search_ports to 0, 1 or 2. With 1, each trial is an S-parameter analysis with
* the input on port 1, the short on port 2 and the supply on port 3. It also keeps the real part of
* Y_2_2 and the magnitude of Y_2_3, so that the code it finds needs no further analysis for them.
* With 2, for a deck of two cells, each trial is an AC analysis that also reads the second cell's
* short, vtwin_short, and the search leaves that cell's Gm at the code found as target_twin_gm, or
* -1 where the analysis did not give it.
* A one-sided estimate uses 0.0048, the mean log step per code of the cell over the corners, and
* the first trial is code 104, between the codes nearest target at fast and at slow.
let search_lower = -1
let search_upper = 256
let search_lower_gm = 0
let search_upper_gm = 0
let search_lower_output = 0
let search_upper_output = 0
let search_lower_supply = 0
let search_upper_supply = 0
let search_lower_twin = -1
let search_upper_twin = -1
let search_slope = 0.0048
let search_trials = 0
let search_side = 0
let search_repeat = 0
let trial = 104
while search_upper - search_lower gt 1
  if search_trials ge 12
    echo "Error: the code search did not close its bracket in 12 trials"
    quit 1
  end
  let search_trials = search_trials + 1
  alter vcode dc = trial
  let trial_gm = -1
  let trial_output = -1e30
  let trial_supply = -1
  let trial_twin = -1
  if search_ports eq 1
    sp lin 1 1meg 1meg
    let trial_gm = abs(Y_2_1) * 1e6
    let trial_output = real(Y_2_2)
    let trial_supply = abs(Y_2_3)
  else
    ac lin 1 1meg 1meg
    let trial_gm = abs(i(vshort)) * 1e6
    if search_ports eq 2
      let trial_twin = abs(i(vtwin_short)) * 1e6
    end
  end
  set trial_text = "$&trial_gm"
  set twin_text = "$&trial_twin"
  set output_text = "$&trial_output"
  set supply_text = "$&trial_supply"
  destroy
  let trial_gm = $trial_text
  let trial_output = $output_text
  let trial_supply = $supply_text
  let trial_twin = $twin_text
  let trial_valid = 0
  if trial_gm gt 0
    if trial_gm lt 1e9
      let trial_valid = 1
    end
  end
  if trial_valid eq 0
    echo "Error: the small-signal analysis at code $&trial gave no Gm"
    quit 1
  end
  if search_ports eq 1
    if trial_output le -1e29
      echo "Error: the S-parameter analysis at code $&trial gave no Y_2_2"
      quit 1
    end
    if trial_supply lt 0
      echo "Error: the S-parameter analysis at code $&trial gave no Y_2_3"
      quit 1
    end
  end
  let search_repeat = 0
  if trial_gm le target
    if search_side eq -1
      let search_repeat = 1
    end
    let search_side = -1
    let search_lower = trial
    let search_lower_gm = trial_gm
    let search_lower_output = trial_output
    let search_lower_supply = trial_supply
    let search_lower_twin = trial_twin
  else
    if search_side eq 1
      let search_repeat = 1
    end
    let search_side = 1
    let search_upper = trial
    let search_upper_gm = trial_gm
    let search_upper_output = trial_output
    let search_upper_supply = trial_supply
    let search_upper_twin = trial_twin
  end
  if search_upper - search_lower gt 1
    if search_lower lt 0
      let estimate = search_upper - ln(search_upper_gm / target) / search_slope
    else
      if search_upper gt 255
        let estimate = search_lower + ln(target / search_lower_gm) / search_slope
      else
        let estimate = search_lower + (search_upper - search_lower) * ln(target / search_lower_gm) / ln(search_upper_gm / search_lower_gm)
        if search_repeat eq 1
          let estimate = (search_lower + search_upper) / 2
        end
      end
    end
    let trial = floor(estimate)
    if trial le search_lower
      let trial = search_lower + 1
    end
    if trial ge search_upper
      let trial = search_upper - 1
    end
  end
end

* RANGE ENDS
if search_lower lt 0
  echo "Error: the target lies under Gm at code 0, so the code range is exhausted"
  quit 1
end
if search_upper gt 255
  if search_lower_gm lt target
    echo "Error: the target lies over Gm at code 255, so the code range is exhausted"
    quit 1
  end
end

* NEARER NEIGHBOUR
let target_code = search_lower
let target_gm = search_lower_gm
let target_output = search_lower_output
let target_supply = search_lower_supply
let target_twin_gm = search_lower_twin
if search_upper le 255
  if abs(search_upper_gm - target) lt abs(search_lower_gm - target)
    let target_code = search_upper
    let target_gm = search_upper_gm
    let target_output = search_upper_output
    let target_supply = search_upper_supply
    let target_twin_gm = search_upper_twin
  end
end
alter vcode dc = target_code
.endc
