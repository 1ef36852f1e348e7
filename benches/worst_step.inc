* The step error of the code whose error is largest
*
* A bench that includes this file sets error1, error2 and error3, the errors of codes 1, 2 and 3
* in dB, in the current plot of a control block above the include. It leaves step_error_db, the
* signed error whose magnitude is largest; of two equal magnitudes, the lower code's. Each error
* is read once first, so that a missing one is an ngspice error line, which voids the run (a
* missing vector in an if is only a warning).
let step_error_db = error3
let step_error_db = error2
let step_error_db = error1
if abs(error2) gt abs(step_error_db)
  let step_error_db = error2
end
if abs(error3) gt abs(step_error_db)
  let step_error_db = error3
end
