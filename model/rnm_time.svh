// Time now in ps and in s, included in each module that needs it (Icarus
// 13 cannot read the system time from a package function).  It goes through
// a real variable: Verilator 5.046 drops the fraction of a ps when the system
// time is scaled in place.
function automatic real now_ps();
  real t;
  t = $realtime;
  return t;
endfunction

function automatic real now_s();
  real t;
  t = $realtime;
  return t * 1e-12;
endfunction
