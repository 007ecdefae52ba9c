# The project's sign-off under another name, so that the test's runs land in
# build/signoff/study.sim.BENCH and leave those of signoff/sipm_afe.toml alone
include = "signoff/sipm_afe.toml"
