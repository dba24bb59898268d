# A copy of the ORFS detailed-route log whose last violation count reads 3:
# the route check must fail.
check route
log {{Number of violations = 0.} {Number of violations = 3.}}
expect FAIL
