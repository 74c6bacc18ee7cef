* trim code choice from the 48 bandwidths in trim_bw (code major, three levels each)
* The spread of a code is the relative standard deviation of its three bandwidths.
* Spreads within 0.005 of the least count as a tie, broken toward the higher code
* because a hump is better than a dead zone. A code with a missing bandwidth is never chosen.

.control
let trim_table = vector(48)
let trim_index = 0
foreach trim_value $trim_bw
  let trim_table[trim_index] = $trim_value
  let trim_index = trim_index + 1
end

let trim_spread = vector(16)
let trim_code_index = 0
while trim_code_index < 16
  let trim_low = trim_table[3 * trim_code_index]
  let trim_mid = trim_table[3 * trim_code_index + 1]
  let trim_high = trim_table[3 * trim_code_index + 2]
  let trim_mean = (trim_low + trim_mid + trim_high) / 3
  if trim_low > 0 & trim_mid > 0 & trim_high > 0
    let trim_var = ((trim_low - trim_mean)^2 + (trim_mid - trim_mean)^2 + (trim_high - trim_mean)^2) / 3
    let trim_spread[trim_code_index] = sqrt(trim_var) / trim_mean
  else
    let trim_spread[trim_code_index] = 1e9
  end
  let trim_row = trim_code_index
  let trim_row_spread = trim_spread[trim_code_index]
  echo "trim $&trim_row $&trim_low $&trim_mid $&trim_high $&trim_row_spread"
  let trim_code_index = trim_code_index + 1
end

let trim_least = vecmin(trim_spread)
let trim_chosen = -1
let trim_code_index = 0
while trim_code_index < 16
  if trim_spread[trim_code_index] <= trim_least + 0.005 & trim_spread[trim_code_index] < 1e9
    let trim_chosen = trim_code_index
  end
  let trim_code_index = trim_code_index + 1
end
set trim_code = $&trim_chosen
if trim_chosen < 0
  echo "trim failed: no code has three bandwidths"
end
.endc
