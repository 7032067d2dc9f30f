/pin ("D")/,/timing/ { /max_transition/d }
