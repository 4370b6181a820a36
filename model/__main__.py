import argparse
import time

from model.parameters import LoopParameters
from model.runs import figures

parser = argparse.ArgumentParser(prog="python3 -m model", description="Model figures of a parameter file")
parser.add_argument("parameters", help="JSON file of LoopParameters")
arguments = parser.parse_args()

start = time.process_time()
for name, value in figures(LoopParameters.from_json(arguments.parameters)).items():
    print(f"{name} = {value:.4g}")
print(f"cpu_minutes = {(time.process_time() - start) / 60:.3f}")
