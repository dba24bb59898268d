# .ci/run running the suite with the caller's HOME.
level 1
check ci
input .ci/run
map x {{export HOME="$(mktemp -d)"
} {}}
expect {FAIL .ci/run does not run the suite with HOME=$(mktemp -d)}
