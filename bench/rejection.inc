* lowest supply rejection from 1 Hz to 10 MHz
* Control lines for the AC plot of the supply rejection bench. They read the vectors hertz (the real
* frequency) and rejection (dB, positive) and set the variable psrrmin, which stays as the deck left it
* (-999) when the sweep does not cover the whole band or a vector is missing.
let lowest = -999
let band = (hertz gt 0.999) * (hertz lt 10.01e6)
if (vecmin(hertz) lt 1.001) and (vecmax(hertz) gt 9.99e6)
  let lowest = vecmin(band * rejection + (1 - band) * 1e6)
  if lowest gt 999
    let lowest = -999
  end
  set psrrmin = "$&lowest"
end
