* Signed step error of the code whose error is largest, for errors of codes 1 to 3 given as parameters
V1 a 0 1
R1 a 0 1k
.csparam e1={e1}
.csparam e2={e2}
.csparam e3={e3}
.control
op
setplot const
let error1 = e1
let error2 = e2
let error3 = e3
.include ../../benches/worst_step.inc
print step_error_db
.endc
.end
