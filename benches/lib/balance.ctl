* input difference at balance: the one point of a rising sweep where
* unbalance (pull-up less pull-down current) changes sign, interpolated
* linearly between its neighbours, less inn_level
.control
let n = length(unbalance)
if length(sweep) ne n or n < 3
  echo "balance: sweep and unbalance differ in length or are too short"
  quit 1
end
let crossings = 0
let m_inp = 0
let k = 1
while k < n
  if sweep[k] <= sweep[k - 1]
    echo "balance: the sweep does not rise"
    quit 1
  end
  let a = unbalance[k - 1]
  let b = unbalance[k]
  if (a < 0 and b >= 0) or (a > 0 and b <= 0)
    let crossings = crossings + 1
    let m_inp = sweep[k - 1] + (sweep[k] - sweep[k - 1])*a/(a - b)
  end
  let k = k + 1
end
if crossings ne 1
  echo "balance: $&crossings crossings of zero, not one"
  quit 1
end
let dvgs_mv = 1000*(m_inp - inn_level)
.endc
