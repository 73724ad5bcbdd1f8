* lambda = T1/tau, tau from three equally spaced points of the filter node's charging curve inside one phase;
* the steps from releasing fr and closing fi decay with the same tau, so they drop out
* the points sit 8, 28 and 48 ns after fr falls
.param phase_t1=70n lambda_step=20n
.func lambda(first, second, third) {phase_t1*ln((second-first)/(third-second))/lambda_step}
