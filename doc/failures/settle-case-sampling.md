# Sampling of the generated settle cases

The generator of the measurement cases (tests/cases/measure/make_cases.py) gives each case 1 ns samples for 400 ns after every input edge. Its running time added 50 ns steps in floating point and landed just short of the edge at 1 us, so the edge was not seen as started and the next sample came 50 ns later. Every generated settle and start-up case held its edge, and the first 50 ns of its response, in a single interval.

The settling tests still passed, because their answers (20 ns * ln 500 and longer) lie beyond the gap and the last exit from the band is interpolated there. It came to light when the excursion cases were added, since an early peak 20 ns after the edge fell inside the gap and the excursion read zero.

We fixed it by comparing the running time with each edge within 1 fs, and regenerated every case. The settle and start-up tests pass on the new cases with their old expected values, and the excursion tests now read the 50 mV and 84 mV that their cases hold.
