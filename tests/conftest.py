def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice with the IHP SG13G2 models")
    config.addinivalue_line("markers", "lut: needs the full table built by python -m didcam.lut_build build/lut")
