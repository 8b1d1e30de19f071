* ----------------------------------------------------------------------------
* sample_case.spice  Ideal bootstrap for the sample bench's control code
* ----------------------------------------------------------------------------

.param vdd     = 1.8
.param short0  = 0
.param short1  = 0
.param long0   = 0
.param long1   = 0
.param drift0  = 0
.param drift1  = 0
.param high    = 1
.param low     = 1

* Units 0 and 1 follow IN, off by short0 or short1 while the short PH1 lasts,
* by long0 or long1 after it, and by drift0 or drift1 more in the resolution
* run. The offsets are scaled by high at the high range end and by low at the
* low end.
.subckt bootstrap IN B0 B1 B2 B3 PH1D VDD VSS
Bside  side VSS V = {high}*(V(IN) > 0.9) + {low}*(V(IN) < 0.9)
Bunit0 B0 VSS V = V(IN) + V(side)*((time < 1u ? {short0} : {long0}) + {drift0*(refine - 1)})
Bunit1 B1 VSS V = V(IN) + V(side)*((time < 1u ? {short1} : {long1}) + {drift1*(refine - 1)})
Eunit2 B2 VSS IN VSS 1
Eunit3 B3 VSS IN VSS 1
.ends
