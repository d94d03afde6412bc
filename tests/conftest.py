def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs the logic on Icarus with the event model, under a minute")
