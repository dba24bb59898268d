kind tie
function LO {0}
