* GENERATOR INPUTS
* Reset released at reset_release, and the code pins from the parameter code
VRST rst_n 0 PWL(0 0 {reset_release} 0 {reset_release+0.2n} {vdd})
VC0 code0 0 {vdd*(code-2*floor(code/2))}
VC1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
