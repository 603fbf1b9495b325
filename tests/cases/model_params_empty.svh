// written by hand: no parameter at all
