// Harmonic distortion of a coherent record, from single-bin DFTs with a rectangular window.
`timescale 1ns / 1ps

package spectrum;

  localparam real PI = 3.14159265358979323846;
  localparam int LAST_HARMONIC = 9;

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  function automatic int folded(longint bin, int count);
    int place;
    place = int'(bin % count);
    return place > count / 2 ? count - place : place;
  endfunction

  // Peak amplitude of a sine in bin `bin` of the record
  function automatic real amplitude(input real record[], input int bin);
    real real_part, imaginary_part, angle;
    int count;
    count = record.size();
    real_part = 0.0;
    imaginary_part = 0.0;

    // the phase index is reduced modulo the length before scaling, to keep it exact
    for (int n = 0; n < count; n++) begin
      angle = 2.0 * PI * ((longint'(bin) * n) % count) / count;
      real_part += record[n] * $cos(angle);
      imaginary_part -= record[n] * $sin(angle);
    end
    return (bin == 0 || 2 * bin == count ? 1.0 : 2.0) / count
           * $sqrt(real_part * real_part + imaginary_part * imaginary_part);
  endfunction

  // THD in dB from harmonics 2 to 9, folded about Nyquist, over the fundamental in bin `bin`.
  // The result is NaN when the record cannot give a THD: a bin outside 1 to N/2 - 1, a harmonic
  // that folds onto DC, the fundamental or another harmonic, or a fundamental holding less than
  // half of the record's AC power, which is what a tone outside the given bin looks like.
  function automatic real thd_db(input real record[], input int bin);
    int count, place;
    int used [2:LAST_HARMONIC];
    real mean, power, fundamental, harmonics;

    count = record.size();
    if (bin < 1 || 2 * bin >= count) return not_a_number();

    // AC power of the record
    mean = 0.0;
    for (int n = 0; n < count; n++) mean += record[n];
    mean /= count;
    power = 0.0;
    for (int n = 0; n < count; n++) power += (record[n] - mean) * (record[n] - mean);
    power /= count;

    // written so that a NaN in the record also ends here
    fundamental = amplitude(record, bin);
    if (!(fundamental * fundamental / 2.0 >= power / 2.0)) return not_a_number();

    // harmonics
    harmonics = 0.0;
    for (int order = 2; order <= LAST_HARMONIC; order++) begin
      place = folded(longint'(order) * bin, count);
      if (place == 0 || place == bin) return not_a_number();
      for (int earlier = 2; earlier < order; earlier++)
        if (used[earlier] == place) return not_a_number();
      used[order] = place;
      harmonics += amplitude(record, place) ** 2;
    end
    return 10.0 * $log10(harmonics / (fundamental * fundamental));
  endfunction

endpackage
