.param wscale=1.0
