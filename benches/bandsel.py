"""Band-select search and reset test in Icarus, on the tank model's frequencies at the corner."""
import project_path  # noqa: F401
from boctune import bandsel, bench, tank_model


def main():
    folder = bench.work_folder("bandsel")
    table = tank_model.frequency_table(folder)
    for name, value in bandsel.figures(table, folder):
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
