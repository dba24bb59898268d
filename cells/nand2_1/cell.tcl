kind comb
function Y {!(A&B)}
