model bench case deck
.include $ROOT/benches/array_loads.sp
.end
