# Currents files of the model's tests

These files hold currents as ngspice wrdata writes them, and `tests/test_model.py` reads them through `embra.cli` and `embra.benches.runner`. Each row holds a code and then the currents of IOUTP and IOUTN in A, at -1 uA a LSB.

## Generated files

`generate.py` writes four of the files from the segment weights and offsets that it holds, `KNOWN` and `OFFSETS`. Do not edit these files. Change the script instead and run it again with `python3 tests/cases/model/generate.py`, which writes them beside itself. They cannot name the script in a first line as other generated files do, because `read_currents` takes a first line of words for the column names. `tests/test_model_cases.py` checks that they are what the script writes.

| File | Rows |
| --- | --- |
| `full_sweep.txt` | All 256 codes with no header. IOUTP carries 0.02 LSB more at code 100 than the weights give, and code 170 is written as 170.009. |
| `short_form.txt` | The 21 weight codes under a header. IOUTP carries 0.03 LSB more at code 255, and code 48 is written as 47.9999999. |
| `bad/lost_code.txt` | The full sweep without code 77. |
| `bad/missing_code.txt` | The 21 weight codes without code 48. |

## Hand-written files

The other files under `bad/` are written by hand. Each is a few rows of the weight codes with one fault that the model must stop on.

| File | Fault |
| --- | --- |
| `empty.txt` | The file is empty. |
| `header_only.txt` | A header stands over no rows. |
| `blank_between.txt` | A blank line separates two rows. |
| `duplicate_code.txt` | Code 1 is written twice. |
| `fractional_code.txt` | Code 48 is written as 48.011, further from a whole number than a code may be. |
| `out_of_range.txt` | Code 256 is written. |
| `word.txt` | A word stands in place of a current. |
| `nan.txt` | A current is nan. |
| `inf.txt` | A current is -inf. |
| `unequal_rows.txt` | One row holds two columns where the others hold three. |
| `three_columns.txt` | A third current, i(vdd), follows IOUTP and IOUTN. |
