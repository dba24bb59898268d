kind comb
function X {A}
