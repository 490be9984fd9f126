* dropout of vout against vsupply: where vout has fallen 2% below its value at hold_at
.control
meas tran m_vnom find vout at=$&hold_at
let m_vlow = 0.98 * m_vnom
meas tran m_tdo when vout=m_vlow fall=1 from=$&fall_from
meas tran m_vin_do find vsupply at=m_tdo
let dropout_mv = (m_vin_do - m_vlow) * 1000
echo "dropout_mv = $&dropout_mv"
echo "vout_nominal = $&m_vnom"
.endc
