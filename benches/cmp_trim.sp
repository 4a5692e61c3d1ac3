cmp_trim: trip point of comparator A at trim codes 0, 8 and 15

.include benches/cmp_trim_circuit.inc
.include benches/trim_codes.inc

.include benches/trim_span.inc
.end
