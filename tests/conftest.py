def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: a short test that runs ngspice for under a second")
