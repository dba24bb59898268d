kind comb
function X {A}
lowswing A
