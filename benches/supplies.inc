* supplies and reference
* The loads hang on their own supply, so the steered current can be told apart
* from what the macro draws itself. The reference is 50 uA with 100 MOhm of output
* resistance and 0.2 pF of output capacitance, and a clamp holds its pin when the
* macro opens the path.
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vload vdda_load 0 {vdd}
vref vdda_ref 0 {vdd}
rref vdda_ref iref 100meg
xcref iref vssa cap_cmim w=11.5u l=11.5u
dref iref vdda_ref dclamp
.model dclamp d(is=1e-15 n=1)
