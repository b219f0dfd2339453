.include $ROOT/benches/array_loads.sp
.end
