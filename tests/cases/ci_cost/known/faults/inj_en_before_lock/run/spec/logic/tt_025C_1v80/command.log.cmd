cd /project && bash -e -o pipefail -c 'python3 benches/logic.py'
