* receiver: 100 kohm pull-up with 200 fF on the request line, acknowledge 20 ns after the request
.subckt receiver req_n ack vdd vss
Rpull vdd req_n 100k
Cline req_n vss 200f

* digital side, threshold at half the supply, ack through a kit buffer
Aseen [req_n] [seen] seen_bridge
Aack seen ack_digital ack_delay
Aout [ack_digital] [ack_in] ack_bridge
Xbuffer ack ack_in vdd vss sg13g2_buf_1
.model seen_bridge adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd})
.model ack_delay d_inverter(rise_delay=20n fall_delay=20n)
.model ack_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends receiver
