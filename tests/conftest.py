# Test session report

from zupathcheck.measure import TALLY


def pytest_terminal_summary(terminalreporter):
    # Give the tests' own ngspice runs, as every command does; the planted-fault copies run apart
    terminalreporter.write_line(f"pytest: {TALLY.line()}")
