* The cells of bench quiet
* dewprobe_buffer, extracted by Magic
.subckt dewprobe_buffer inp inn out ibias bias_en vdd vss
.ends dewprobe_buffer
* dewprobe_decoder
.subckt dewprobe_decoder chan_en sel0 vdd vss
.ends dewprobe_decoder
