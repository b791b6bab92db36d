// Seeded normal samples, one stream a noise source (splitmix64 and Box-Muller)

`timescale 1ns / 1ps

package gaussian;

  longint unsigned states[int];

  function automatic void seed(int stream, longint unsigned value);
    states[stream] = value * 64'h9e3779b97f4a7c15 + longint'(stream);
  endfunction

  function automatic longint unsigned next(int stream);
    longint unsigned z;
    states[stream] += 64'h9e3779b97f4a7c15;
    z = states[stream];
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  // in (0, 1), never exactly 0, so the logarithm below is finite
  function automatic real uniform(int stream);
    return (real'(next(stream) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal(int stream);
    real radius = $sqrt(-2.0 * $ln(uniform(stream)));
    return radius * $cos(6.283185307179586 * uniform(stream));
  endfunction

endpackage
