# A rule table entry without its kit rule id: the rule-table lint must reject it.
level 1
check rules
input rules.tcl
expect {FAIL rule 'li_space' has no kit rule id}
