from fractions import Fraction


def row_reduce(rows, columns):
    """Reduced row echelon form of a matrix of Fractions, with its pivot columns.

    rows is a list of lists, each columns + 1 long, the last entry being the right-hand side.
    """
    matrix = [[Fraction(value) for value in row] for row in rows]
    pivots = []
    rank = 0
    for column in range(columns):
        pivot = next((r for r in range(rank, len(matrix)) if matrix[r][column] != 0), None)
        if pivot is None:
            continue
        matrix[rank], matrix[pivot] = matrix[pivot], matrix[rank]
        lead = matrix[rank][column]
        matrix[rank] = [value / lead for value in matrix[rank]]
        for r in range(len(matrix)):
            if r != rank and matrix[r][column] != 0:
                factor = matrix[r][column]
                matrix[r] = [a - factor * b for a, b in zip(matrix[r], matrix[rank])]
        pivots.append(column)
        rank += 1
        if rank == len(matrix):
            break
    return matrix, pivots


def solve(rows, columns):
    """Solution of a linear system in Fractions.

    Returns (values, free) where values holds the value of every determined unknown
    and free lists the undetermined ones. Raises ValueError when the system has no solution.
    """
    matrix, pivots = row_reduce(rows, columns)
    for row in matrix[len(pivots):]:
        if row[-1] != 0:
            raise ValueError("the equations contradict each other")
    free = [c for c in range(columns) if c not in pivots]
    values = {}
    for index, column in enumerate(pivots):
        row = matrix[index]
        if all(row[c] == 0 for c in free):
            values[column] = row[-1]
    return values, free
