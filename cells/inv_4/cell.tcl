kind comb
function Y {!A}
