* Reference current of the follower benches, before ibias_scale
.param iref = 5u
