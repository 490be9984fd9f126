* at the end of a run the divider must fall from vout through the upper tap to
* the lower one; a false solution of its behavioural resistors once left the
* lower tap above the output with every node below the supply
.control
let last = length(vout) - 1
let order_top = vout[last] - vtap[last]
let order_span = vtap[last] - vtap_low[last]
if order_top <= 0 or order_span <= 0
  echo "divider_order: taps out of order at the end of the run"
  quit 1
end
.endc
