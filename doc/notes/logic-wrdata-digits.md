# Repeated time stamps in wrdata output

The wrdata file of the behavioural loop repeated some time stamps, and the wrdata reader rejected it because time did not increase. Near co-simulation events ngspice takes steps shorter than the six significant digits that wrdata prints by default can resolve. The deck sets `numdgt=15` before wrdata, and the repeats are gone.
