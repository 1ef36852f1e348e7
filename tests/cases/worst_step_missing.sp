* The step error's search with the error of code 3 missing, which must void the run
V1 a 0 1
R1 a 0 1k
.csparam e1={e1}
.csparam e2={e2}
.control
op
setplot const
let error1 = e1
let error2 = e2
.include ../../benches/worst_step.inc
print step_error_db
.endc
.end
