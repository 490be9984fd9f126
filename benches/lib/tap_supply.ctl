* an upper tap above the supply is a false solution of the divider's
* behavioural resistors, even where vout itself stays below the supply
.control
let tap_above = vtap - vsupply
meas tran m_tap_above max tap_above
if m_tap_above > 0.1
  echo "tap_supply: upper tap above the input by more than 0.1 V"
  quit 1
end
.endc
