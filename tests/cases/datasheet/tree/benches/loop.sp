datasheet test: stands in for the loop bench
.end
