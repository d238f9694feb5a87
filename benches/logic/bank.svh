// Tank frequency of a band code with vtune at vdda/2, from the two end codes. Every code adds the
// same bank capacitance, so 1/f^2 steps evenly.
function automatic real bank_ghz(input real code0_ghz, input real code15_ghz, input int code);
  real step;
  step = ((code0_ghz / code15_ghz) ** 2 - 1.0) / 15.0;
  return code0_ghz / $sqrt(1.0 + step * code);
endfunction
