* tone demodulation, shared by the transient benches and their known-answer deck
* The window holds a whole number of cycles only to within one sample, so each product has
* its window mean taken out, or the DC of the node leaks into the result.
define tone_amplitude(wave, sine, cosine) 2*sqrt((mean(wave*sine) - mean(wave)*mean(sine))^2 + (mean(wave*cosine) - mean(wave)*mean(cosine))^2)
define tone_gain_db(wave_out, wave_in, sine, cosine) db(tone_amplitude(wave_out, sine, cosine)/tone_amplitude(wave_in, sine, cosine))
