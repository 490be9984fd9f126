* a transient state with vout above the supply is a false solution of the
* divider's behavioural resistors, never the circuit
.control
let above = vout - vsupply
meas tran m_above max above
if m_above > 0.1
  echo "sane: output above the input by more than 0.1 V"
  quit 1
end
.endc
