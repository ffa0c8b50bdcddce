// Seeded random numbers
`timescale 1ps/1fs

package rx_random;

  localparam longint unsigned GAMMA = 64'h9E3779B97F4A7C15;

  // SplitMix64 output of one counter value
  function longint unsigned mix(input longint unsigned counter);
    longint unsigned z;
    z = counter;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // start of one source's counter, from the run's seed and the source's own number
  function longint unsigned stream(input longint unsigned seed, input int source);
    return mix(seed * GAMMA + longint'(source) * 64'hD1B54A32D192ED03);
  endfunction

  // uniform in (0, 1) from 53 bits
  function real uniform(input longint unsigned counter);
    return (real'(mix(counter) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // standard normal by Box-Muller from two counter values
  function real normal(input longint unsigned counter);
    real u1, u2;
    u1 = uniform(counter);
    u2 = uniform(counter ^ 64'h5851F42D4C957F2D);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
