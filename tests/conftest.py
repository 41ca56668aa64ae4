def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice with the IHP SG13G2 models")
