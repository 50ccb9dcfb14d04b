datasheet test: stands in for the wake bench
.end
