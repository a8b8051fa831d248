* included part, its path written as $ROOT/part.spice
.param current=0.4e-6
