* least rollett k of the current two-port sp plot
.control
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let kmin = vecmin(rollett)
.endc
