* The cells of bench decoder
* dewprobe_decoder
.subckt dewprobe_decoder chan_en sel0 vdd vss
.ends dewprobe_decoder
